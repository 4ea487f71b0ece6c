* Lisfrac analog start point: bias, pump, filter forced to the preset, VCO
* corner.inc: models, cells and parents; run.inc: band and code bits and the forced level
.include corner.inc
.include run.inc

vdd vdd 0 {vdd}
vss vss 0 0
vlevel vforce_set 0 {level}

* CONTROLS
vref_in ref_in 0 0
vdiv div 0 0
varm arm 0 0
vungated ungated 0 0
vbias_en bias_en 0 {vdd}
vvco_en vco_en 0 {vdd}
vtap0 tap0 0 {vdd}
vtap1 tap1 0 0
vforce force 0 {vdd}
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
vband3 band3 0 {band3*vdd}
vcode0 code0 0 {code0*vdd}
vcode1 code1 0 {code1*vdd}
vcode2 code2 0 {code2*vdd}
vcode3 code3 0 {code3*vdd}
vcode4 code4 0 {code4*vdd}
vcode5 code5 0 {code5*vdd}
vcode6 code6 0 {code6*vdd}
vcode7 code7 0 {code7*vdd}

* BLOCKS
xdet ref_in div arm ungated code0 code1 code2 code3 code4 code5 code6 code7 iref cp ref ref_b wide change up dn vdd vss
+ gated_detector
xfilt cp vctrl force vforce_set vdd vss loop_filter
xbias bias_en tap0 tap1 iref_bias vforce vdd vss bias
* the bias block's current into the pump's reference diode
viref iref_bias iref 0
xvco vctrl band0 band1 band2 band3 vco_en tankp tankn clk clk_b vdd vss lc_vco

.control
set num_threads=1
op
let iref_current = i(viref)
print all
print iref_current
.endc
.end
