* accumulator wrapper in d_cosim under Icarus, s/q = 1/4 gated

vref ref 0 pulse(0 1.8 0 50p 50p 4.95n 10n)
vrefb ref_b 0 pulse(1.8 0 0 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 31n 0 31.05n 1.8)
vhigh high 0 1.8
vlow low 0 0

* logic inputs
aadc [rst_n ref_b high low] [rst_d clk_d high_d low_d] logic_in
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* din = {rst_n, clk, gated, q4..q0, s4..s0}, first node is the MSB
aaccum [rst_d clk_d high_d low_d low_d high_d low_d low_d low_d low_d low_d low_d high_d]
+ [carry_d nsel1_d nsel0_d arm_d ungated_d] accum
.model accum d_cosim simulation="ivlng" sim_args=["lisfrac_loop_cosim.vvp"] delay=200p

* logic outputs
adac [carry_d nsel1_d nsel0_d arm_d ungated_d] [carry nsel1 nsel0 arm ungated] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=50p t_fall=50p)

.option method=trap
.control
set num_threads=1
tran 5p 200n
wrdata rtl_cosim.dat v(ref_b) v(carry) v(nsel1) v(nsel0) v(arm) v(ungated)
.endc
.end
