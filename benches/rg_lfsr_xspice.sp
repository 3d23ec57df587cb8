* rg_lfsr: XSPICE digital subcircuit of the LFSR, WIDTH 4, TAPS 4'b1100 (taps 4, 3)
* Generated file, do not edit: written by `python3 -m rhogate.views.lfsr_xspice` from the
* WIDTH and TAPS parameter lines of rtl/rg_lfsr.v; a test holds it to the generator's output.
*
* Ports: clk, rst_n, load, the seed s0 .. s3 and the registered code c0 .. c3 (bit 0 first),
* every one a digital node: drive them through adc_bridge, read them through dac_bridge.
* As the RTL: fb is the XOR of the tapped state bits; the state shifts toward the MSB and
* fb enters bit 0. rst_n low resets the state to 0...01 and the code to 0 (asynchronous).
* load high at a rising clock edge loads the seed; an all-zero seed loads 0...01. The code
* register takes the state at every rising clock edge, so the code lags it by one clock.
*
* Delays: rg_lfsr_dff clock to output, set and reset 100 ps (plus its 1 ps output
* edge), of the order of the settle bench's 100 ps dac_bridge edges and a thousandth of the
* 100 ns code period; gates 10 ps each, so the next state settles within 50 ps of
* a state change and a flip-flop never samples a changing input.

.subckt rg_lfsr clk rst_n load s0 s1 s2 s3 c0 c1 c2 c3
* reset, active high, for the flip-flops' asynchronous set and reset; load's complement
Arst rst_n rst rg_lfsr_inv
Anload load nload rg_lfsr_inv
* feedback: XOR of the tapped state bits q3 q2
Afb [q3 q2] fb rg_lfsr_xor
* all-zero-seed guard: zero is high when every seed bit is low and sets loaded bit 0
Azero [s0 s1 s2 s3] zero rg_lfsr_nor
Aseed0 [s0 zero] sl0 rg_lfsr_or
* next state, a mux a bit: load ? seed : shifted state (bit 0 takes fb, bit i q(i-1))
Aload0 [load sl0] ld0 rg_lfsr_and
Ashift0 [nload fb] sh0 rg_lfsr_and
Anext0 [ld0 sh0] d0 rg_lfsr_or
Aload1 [load s1] ld1 rg_lfsr_and
Ashift1 [nload q0] sh1 rg_lfsr_and
Anext1 [ld1 sh1] d1 rg_lfsr_or
Aload2 [load s2] ld2 rg_lfsr_and
Ashift2 [nload q1] sh2 rg_lfsr_and
Anext2 [ld2 sh2] d2 rg_lfsr_or
Aload3 [load s3] ld3 rg_lfsr_and
Ashift3 [nload q2] sh3 rg_lfsr_and
Anext3 [ld3 sh3] d3 rg_lfsr_or
* state register (data clk set reset out nout): reset sets bit 0, clears the others
Astate0 d0 clk rst null q0 null rg_lfsr_dff
Astate1 d1 clk null rst q1 null rg_lfsr_dff
Astate2 d2 clk null rst q2 null rg_lfsr_dff
Astate3 d3 clk null rst q3 null rg_lfsr_dff
* code register: takes the state at every rising clock edge; reset clears it
Acode0 q0 clk null rst c0 null rg_lfsr_dff
Acode1 q1 clk null rst c1 null rg_lfsr_dff
Acode2 q2 clk null rst c2 null rg_lfsr_dff
Acode3 q3 clk null rst c3 null rg_lfsr_dff
.ends rg_lfsr

* digital models, delays as said at the top of this file; d_dff adds rise_delay or
* fall_delay to clk_delay, and takes 1 ps at the least
.model rg_lfsr_dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p)
.model rg_lfsr_inv d_inverter(rise_delay=10p fall_delay=10p)
.model rg_lfsr_xor d_xor(rise_delay=10p fall_delay=10p)
.model rg_lfsr_and d_and(rise_delay=10p fall_delay=10p)
.model rg_lfsr_or d_or(rise_delay=10p fall_delay=10p)
.model rg_lfsr_nor d_nor(rise_delay=10p fall_delay=10p)
