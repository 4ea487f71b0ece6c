* gated_detector with the bias block and Change held open, edges or frozen bias points

* CORNER AND RUN
* corner.inc holds the models, the cells, gated_detector and the kit buffer. run.inc holds the
* reference edge, the divider lag and the code, and either the saved nodes of a transient or the
* held nodes with their values at every frozen bias point.
.include corner.inc
.include run.inc

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* REFERENCE AND DIVIDER THROUGH THE SOURCE IMPEDANCE
* 100 ps edges through 300 ohm; the divider pulse is 2.3 ns wide and lags the reference by lag
vref ref_src 0 pulse(0 {vdd} {ref_edge-50p} 100p 100p 4.9n 10n)
rref ref_src ref_in 300
vdiv div_src 0 pulse(0 {vdd} {ref_edge+lag-50p} 100p 100p 2.2n 10n)
rdiv div_src div 300

* LOGIC OUTPUTS THROUGH KIT BUFFERS
* ungated holds Change open, so every reference cycle is compared
xarm vss vss vss vbench vbench arm sky130_fd_sc_hd__buf_2
xungated vbench vss vss vbench vbench ungated sky130_fd_sc_hd__buf_2

* PUMP CODE
vcode0 code0_src 0 {code0*vdd}
rcode0 code0_src code0 1k
vcode1 code1_src 0 {code1*vdd}
rcode1 code1_src code1 1k
vcode2 code2_src 0 {code2*vdd}
rcode2 code2_src code2 1k
vcode3 code3_src 0 {code3*vdd}
rcode3 code3_src code3 1k
vcode4 code4_src 0 {code4*vdd}
rcode4 code4_src code4 1k
vcode5 code5_src 0 {code5*vdd}
rcode5 code5_src code5 1k
vcode6 code6_src 0 {code6*vdd}
rcode6 code6_src code6 1k
vcode7 code7_src 0 {code7*vdd}
rcode7 code7_src code7 1k

* BIAS BLOCK
xbias vbench vss vss iref vforce vdd vss bias
Cwire_vforce vforce vss 10f

* DETECTOR AND ITS LOADS
xdet ref_in div arm ungated code0 code1 code2 code3 code4 code5 code6 code7 iref cp ref ref_b wide change up dn vdd vss gated_detector
xlogic_clock ref_b vss vss vbench vbench ref_b_load sky130_fd_sc_hd__buf_2
xlogic_wide wide vss vss vbench vbench wide_load sky130_fd_sc_hd__buf_2

* FILTER NODE
* About 50 pF of MIM on cp, and 1 Mohm to its level so that the operating point has one.
xload cp vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1 m=1
vcp cp_src 0 dc 0.9
rcp cp_src cp 1meg

* NOISE INPUT
* .noise needs an input source; only the output density is used. One point a decade
* lands on the white and flicker frequencies that are read.
Vnoise noise_in 0 dc 0 ac 1
Rnoise noise_in 0 1k

* START
.ic v(cp)=0.9
.ic v(xdet.xpfd.uq)=0 v(xdet.xpfd.dq)=0 v(xdet.xpfd.w)=0 v(xdet.xflop.q1)=0 v(xdet.xflop.q2)=0
.option method=trap

* RUNS
* A transient writes its saved nodes. Otherwise each frozen point of run.inc is set in turn,
* and the current and the noise density into its output are written.
.control
set num_threads=1
if transient
  tran $step $stop 0 $step
  set filetype=binary
  write noise_detector.raw
else
  let k = 0
  while k < points
    let row = point_$&k
    let j = 0
    while j < nodes
      let value = row[j]
      alter vhold_$&j dc = $&value
      let j = j + 1
    end
    let output = outputs[k]
    op
    set source = vhold_$&output
    let current = i($source)
    echo "hold_current_$&k = $&current"
    setplot const
    noise v(sense_$&output) vnoise dec 1 1e3 1e10
    setplot previous
    set wr_vecnames=0
    wrdata density_$&k onoise_spectrum
    setplot const
    destroy all
    let k = k + 1
  end
end
quit
.endc
.end
