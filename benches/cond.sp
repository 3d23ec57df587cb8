* cond: conductance of rhogate_k4 for each of the 16 codes at a 1 mA DC load
*
* Measures G(c) = I / (VDD - VVDD) for c = 0..15, one DC operating point a code, with a
* 1 mA sink from VVDD to VSS and the block fed from {vdd}. Code bit i = 1 drives Gi low
* (that leg on); GB is at VSS, so the bias leg is always on. With the end-point LSB,
* LSB = (G(15) - G(0)) / 15, the deck prints (architecture, sections 1 and 4):
*   g_c00_ms .. g_c15_ms  G(c) in mS
*   lsb_ms                LSB in mS
*   monotonic             1 when all 15 steps G(c+1) - G(c) are positive, else 0
*   dnl_c00_lsb .. dnl_c14_lsb  DNL(c) = (G(c+1) - G(c)) / LSB - 1, signed, c = 0..14
*   dnl_max_lsb           largest |DNL(c)|
*   dnl_worst_step        the c of that step (c -> c+1)
*   inl_max_lsb           largest |INL(c)|, INL(c) = (G(c) - G(0)) / LSB - c, c = 0..15
*   min_step_lsb          smallest step (G(c+1) - G(c)) / LSB
* Sources and the load are bench-only.

.param iload = 1m
.csparam vsup = {vdd}
.csparam iout = {iload}

Vdd vdd 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vgb gb 0 0
Iload vvdd 0 {iload}
Xdut vdd vvdd 0 g0 g1 g2 g3 gb rhogate_k4

.control
* vectors made before the first analysis stay in the constants plot, seen by every later one;
* g starts at zero, so a code whose operating point fails leaves no made-up conductance
let codes = 16
let g = 0 * vector(codes)
let c = 0
set suffix = "_ms"
set unit = "_lsb"
while c < codes
  * bit i of c is 1: Gi at 0 V (on); bit i is 0: Gi at VDD (off)
  let b0 = c - 2 * floor(c / 2)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b2 = floor(c / 4) - 2 * floor(c / 8)
  let b3 = floor(c / 8) - 2 * floor(c / 16)
  alter vg0 dc = vsup * (1 - b0)
  alter vg1 dc = vsup * (1 - b1)
  alter vg2 dc = vsup * (1 - b2)
  alter vg3 dc = vsup * (1 - b3)
  op
  let g[c] = iout / (v(vdd) - v(vvdd))
  let gms = 1000 * g[c]
  if c < 10
    echo "g_c0$&c$suffix = $&gms"
  else
    echo "g_c$&c$suffix = $&gms"
  end
  let c = c + 1
end

* end-point LSB, then the steps, DNL and INL
let lsb = (g[codes - 1] - g[0]) / (codes - 1)
let lsb_ms = 1000 * lsb
let monotonic = 1
let dnl_max = 0
let dnl_worst_step = 0
let min_step = (g[1] - g[0]) / lsb
let c = 0
while c < codes - 1
  let rise = g[c + 1] - g[c]
  if rise <= 0
    let monotonic = 0
  end
  let step = rise / lsb
  let dnl_signed = step - 1
  if c < 10
    echo "dnl_c0$&c$unit = $&dnl_signed"
  else
    echo "dnl_c$&c$unit = $&dnl_signed"
  end
  if step < min_step
    let min_step = step
  end
  let dnl = abs(dnl_signed)
  if dnl > dnl_max
    let dnl_max = dnl
    let dnl_worst_step = c
  end
  let c = c + 1
end
let inl_max = 0
let c = 0
while c < codes
  let inl = abs((g[c] - g[0]) / lsb - c)
  if inl > inl_max
    let inl_max = inl
  end
  let c = c + 1
end
* the judged figures with 13 digits, so none reads as met only by rounding at its limit
set numdgt = 12
let dnl_max_lsb = dnl_max
let inl_max_lsb = inl_max
let min_step_lsb = min_step
print lsb_ms
print monotonic
print dnl_max_lsb
print dnl_worst_step
print inl_max_lsb
print min_step_lsb
.endc

.end
