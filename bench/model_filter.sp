* loop_filter admittances and the VCO wells on vctrl, small signal

* CORNER AND RUN
* Run from a folder holding corner.inc (models and netlists) and run.inc (cp_bias and well_low as
* parameters, well_high and probe_hz as control variables).
.include corner.inc
.include run.inc

* SUPPLIES
Vdd vdd 0 dc {vdd}
Vvco vdd_vco 0 dc {vdd}

* FORCE OFF, AS IN LOCK
* The tap is held at the bias level, so the switches see the same voltages as around a locked vctrl.
Vtap tap_src 0 dc {cp_bias}
XRtap tap_src vforce 0 sky130_fd_pr__res_high_po W=1 L=2.5 mult=1 m=1
Vforce force_src 0 dc 0
XRforce force_src force 0 sky130_fd_pr__res_high_po W=1 L=1 mult=1 m=1

* PUMP NODE DRIVEN, VCTRL FREE
Vcp cp_drive 0 dc {cp_bias} ac 1
Xfree cp_drive vctrl_free force vforce vdd 0 loop_filter

* VCTRL DRIVEN, PUMP NODE HELD
Vhold cp_held 0 dc {cp_bias}
Vvctrl vctrl_drive 0 dc {cp_bias} ac 1
Xheld cp_held vctrl_drive force vforce vdd 0 loop_filter

* VCO WELLS AT MID BAND
Vwell well 0 dc {well_low} ac 1
Vband0 band0 0 dc 0
Vband1 band1 0 dc 0
Vband2 band2 0 dc 0
Vband3 band3 0 dc {vdd}
Ven en 0 dc {vdd}
Xvco well band0 band1 band2 band3 en tankp tankn clk clk_b vdd_vco 0 lc_vco
Cwire_clk clk 0 11f
Cwire_clkb clk_b 0 6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=0
ac dec 20 1k 100meg
let ycp_re = real(-i(vcp))
let ycp_im = imag(-i(vcp))
let yvctrl_re = real(-i(vvctrl))
let yvctrl_im = imag(-i(vvctrl))
let ratio_re = real(v(vctrl_free))
let ratio_im = imag(v(vctrl_free))
wrdata filter_ac.txt ycp_re ycp_im yvctrl_re yvctrl_im ratio_re ratio_im
ac lin 1 $probe_hz $probe_hz
let cwell_low = imag(-i(vwell)) / (2 * pi * $probe_hz)
print cwell_low
alter vwell dc = $well_high
ac lin 1 $probe_hz $probe_hz
let cwell_high = imag(-i(vwell)) / (2 * pi * $probe_hz)
print cwell_high
quit
.endc
.end
