novrip integrator gain bench: the ripple loop's integrating amplifier alone, biased from the bias block, inputs driven about ref_in
.include netlist/bias.spice
.include netlist/ripple_loop.spice

vdd vdd 0 {vdd}
xbias nbias_gm nbias_fc nbias_cmfb ncas_main pcas_main pbias_out nbias_rrl bias_ok vdd 0 bias
xreference nbias_rrl ref_in ref_out ncas pcas pload npseudo ppseudo vdd 0 ripple_loop_bias

* amplifier with its common-mode feedback on its own outputs
xota inp inn outp outn outp outn nbias_rrl ref_in ref_out ncas pcas pload npseudo ppseudo vdd 0 ripple_loop_ota

* DC servo
* The inputs are driven from sources at ref_in, so that the pseudo-resistors cannot pull them
* and a drawn offset is held. The servo integrates the differential output into the inputs at
* 1e-6 per second with a DC gain of 1000, so it nulls the output at DC and is gone by 1 Hz.
* Its correction is bounded to 100 mV, far above any drawn offset, and its DC gain kept low,
* because a stiffer servo let the operating point settle with the amplifier saturated.
gservo 0 servo outp outn 1e-6
cservo servo 0 1
rservo servo 0 1e9
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180
binp inp 0 v = v(ref_in) + v(drive_p) - 0.05 * tanh(v(servo) / 0.1)
binn inn 0 v = v(ref_in) + v(drive_n) + 0.05 * tanh(v(servo) / 0.1)

.control
set wr_singlescale
set wr_vecnames
op
let common_mode = (v(outp) + v(outn)) / 2
let output_difference = v(outp) - v(outn)
let input_difference = v(inp) - v(inn)
wrdata integrator_cm.txt common_mode output_difference input_difference
ac dec 10 1 100
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let re = real(gain)
let im = imag(gain)
wrdata integrator.txt re im
.endc
.end
