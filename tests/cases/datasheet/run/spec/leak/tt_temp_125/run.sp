* run at tt, 1.2 V, 125 C
