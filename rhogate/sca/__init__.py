"""The transistor-level leakage study of rhogate_k4 (architecture, section 12): the designed
stimulus, the decks of the set-ups U, F, R and L, the attackers on the VDD current and
Mangard's SNR with its standard error and floor."""
