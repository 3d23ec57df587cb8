* va_states: conductance of rhogate_k4's Verilog-A model in every state of its gates
*
* Test input of tests/test_views.py. The model between VDD at {vdd} and VSS at {vss}, VVDD held
* {vacross} below VDD by a source; a gate on at {vlow}, off at {vhigh} (both over ground). For
* the bias leg's gate GB on (b0) and off (b1) and each code c (bit i = 1: Gi on), one DC
* operating point; prints g_bB_cNN_ms = I / vacross in mS, I the current drawn from VDD. The run's
* header sets vdd, vss, vlow and vhigh.

.param vacross = 0.03
.csparam vdrop = {vacross}
.csparam von = {vlow}
.csparam voff = {vhigh}

Vss vss 0 {vss}
Vdd vdd 0 {vdd}
Vvvdd vvdd 0 {vdd - vacross}
Vg0 g0 0 {vhigh}
Vg1 g1 0 {vhigh}
Vg2 g2 0 {vhigh}
Vg3 g3 0 {vhigh}
Vgb gb 0 {vlow}
Xdut vdd vvdd vss g0 g1 g2 g3 gb rhogate_k4

.control
let codes = 16
set suffix = "_ms"
set under10 = "_c0"
set over10 = "_c"
let b = 0
while b < 2
  alter vgb dc = von * (1 - b) + voff * b
  let c = 0
  while c < codes
    let b0 = c - 2 * floor(c / 2)
    let b1 = floor(c / 2) - 2 * floor(c / 4)
    let b2 = floor(c / 4) - 2 * floor(c / 8)
    let b3 = floor(c / 8) - 2 * floor(c / 16)
    alter vg0 dc = von * b0 + voff * (1 - b0)
    alter vg1 dc = von * b1 + voff * (1 - b1)
    alter vg2 dc = von * b2 + voff * (1 - b2)
    alter vg3 dc = von * b3 + voff * (1 - b3)
    op
    * a source's current is positive into its + node, so the current it delivers is -i
    let gms = -1000 * i(vdd) / vdrop
    if c < 10
      echo "g_b$&b$under10$&c$suffix = $&gms"
    else
      echo "g_b$&b$over10$&c$suffix = $&gms"
    end
    let c = c + 1
  end
  let b = b + 1
end
.endc

.end
