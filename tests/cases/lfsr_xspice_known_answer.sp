* rg_lfsr XSPICE subcircuit: the registered code after each clock, two periods from seed 0001
*
* Digital only, no load: the generated subcircuit rg_lfsr_xspice.sp (copied beside this deck
* by tests/test_lfsr.py) with its inputs driven through adc_bridge and its code read through
* dac_bridge. The clock is 10 MHz (100 ns period), rising edges at 50 ns + k * 100 ns. rst_n
* is low until 20 ns; load is high across the first edge (50 ns), which loads the seed. After
* the k-th edge past the load, the code is the k-th code of the sequence from the seed: it is
* sampled 50 ns after that edge, mid-period, for k = 1 to 30, and printed as code_kk = code.
* Also prints clk_to_code_ps, the delay from the load edge to the code's first edge (code 0 to
* 1), with 1 ps bridge edges so that it is the subcircuit's own delay.

.include rg_lfsr_xspice.sp

* seed bits, 1 V for a one (s0 the LSB)
.param seed_b0 = 1
.param seed_b1 = 0
.param seed_b2 = 0
.param seed_b3 = 0

Vclk aclk 0 pulse(0 1 50n 1p 1p 50n 100n)
Vrst arst_n 0 pwl(0 0 20n 0 20.001n 1)
Vload aload 0 pwl(0 1 100n 1 100.001n 0)
Vs0 as0 0 {seed_b0}
Vs1 as1 0 {seed_b1}
Vs2 as2 0 {seed_b2}
Vs3 as3 0 {seed_b3}

Ain [aclk arst_n aload as0 as1 as2 as3] [clk rst_n load s0 s1 s2 s3] adc_1ps
.model adc_1ps adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)

Xlfsr clk rst_n load s0 s1 s2 s3 c0 c1 c2 c3 rg_lfsr

Aout [c0 c1 c2 c3] [ac0 ac1 ac2 ac3] dac_1ps
.model dac_1ps dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
Bcode acode 0 v = v(ac0) + 2*v(ac1) + 4*v(ac2) + 8*v(ac3)

.control
tran 1n 3150n
meas tran t_clk when v(aclk)=0.5 rise=1
meas tran t_code when v(ac0)=0.5 rise=1
let clk_to_code_ps = 1e12 * (t_code - t_clk)
echo "clk_to_code_ps = $&clk_to_code_ps"
let k = 1
while k <= 30
  let t_sample = 100n + 100n * k
  meas tran code_k find v(acode) at=$&t_sample
  if k < 10
    echo "code_0$&k = $&code_k"
  else
    echo "code_$&k = $&code_k"
  end
  let k = k + 1
end
.endc

.end
