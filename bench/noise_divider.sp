* prescaler45 and counters on a clock at the VCO frequency, edges or frozen bias points

* CORNER AND RUN
* corner.inc holds the models and the cells. run.inc holds the clock frequency, and either the
* saved nodes of a transient or the held nodes with their values at every frozen bias point.
.include corner.inc
.include run.inc

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* 40 ps edges through 300 ohm, close to the squaring inverter's output edge
vclk clk_src 0 pulse(0 {vdd} 1n 40p 40p {0.5/f_clock-40p} {1/f_clock})
rclk clk_src clk 300

* MODULUS
vnsel0 nsel0_src 0 {vdd}
rnsel0 nsel0_src nsel0 1k
vnsel1 nsel1_src 0 0
rnsel1 nsel1_src nsel1 1k
vcarry carry_src 0 0
rcarry carry_src carry 1k

* DIVIDER
xpre clk mc pclk vdd vss prescaler45
xcnt pclk nsel0 nsel1 carry mc div vdd vss counters

* NEXT STAGE
* div drives the detector's divider buffer
xnext div div_buf div_buf_b vdd vss ref_buffer
Cwire_div div vss 10f
Cwire_clk clk vss 11f

* NOISE INPUT
* .noise needs an input source; only the output density is used. One point a decade
* lands on the white and flicker frequencies that are read.
Vnoise noise_in 0 dc 0 ac 1
Rnoise noise_in 0 1k

.option method=trap

* RUNS
* A transient writes its saved nodes. Otherwise each frozen point of run.inc is set in turn,
* and the current and the noise density into its output are written.
.control
set num_threads=1
if transient
  tran $step $stop 0 $step
  set filetype=binary
  write noise_divider.raw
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
