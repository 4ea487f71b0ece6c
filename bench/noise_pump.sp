* charge_pump with the bias block, both halves on, noise current into cp held at its level

* CORNER AND RUN
* corner.inc holds the models and the cells; run.inc holds code0 to code7 and cp_level.
.include corner.inc
.include run.inc

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS BLOCK
ven en_src 0 {vdd}
ren en_src en 1k
xbias en vss vss iref vforce vdd vss bias
Cwire_vforce vforce vss 10f

* SWITCHES AND CODE
* up and dn both high, as during the PFD's reset pulse
vup up_src 0 {vdd}
rup up_src up 1k
vup_b up_b_src 0 0
rup_b up_b_src up_b 1k
vdn dn_src 0 {vdd}
rdn dn_src dn 1k
vdn_b dn_b_src 0 0
rdn_b dn_b_src dn_b 1k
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

* PUMP
xpump up up_b dn dn_b code0 code1 code2 code3 code4 code5 code6 code7 iref cp vdd vss charge_pump

* HELD FILTER NODE
* The sense source turns the current into cp into a voltage for .noise.
vcp cp 0 dc {cp_level}
hsense sense 0 vcp 1

* NOISE INPUT
Vnoise noise_in 0 dc 0 ac 1
Rnoise noise_in 0 1k

.control
set num_threads=1
op
let current = i(vcp)
echo "hold_current = $&current"
print v(xpump.vbp) v(xpump.vcn) v(iref) v(xpump.dump)
noise v(sense) vnoise dec 10 1e3 1e9
setplot noise1
set wr_vecnames=0
wrdata noise_density.txt onoise_spectrum
quit
.endc
.end
