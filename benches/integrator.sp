novrip integrator gain bench: the ripple loop's integrating amplifier alone, biased from the bias block, outputs fed back to its inputs at DC only
.include netlist/bias.spice
.include netlist/ripple_loop.spice

vdd vdd 0 {vdd}
xbias nbias_gm nbias_fc nbias_cmfb ncas_main pcas_main pbias_out nbias_rrl bias_ok vdd 0 bias
xreference nbias_rrl ref_in ref_out ncas pcas pload npseudo ppseudo vdd 0 ripple_loop_bias

* amplifier with its common-mode feedback on its own outputs
xota inp inn outp outn outp outn nbias_rrl ref_in ref_out ncas pcas pload npseudo ppseudo vdd 0 ripple_loop_ota

* DC servo through 1 TOhm (each output back to the input that lowers it), far above the
* amplifier's output resistance of about 1 GOhm; AC drive through the capacitors
rservo_p outn inp 1e12
rservo_n outp inn 1e12
cdrive_p inp drive_p 1
cdrive_n inn drive_n 1
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
ac dec 10 1 100
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let re = real(gain)
let im = imag(gain)
wrdata integrator.txt re im
op
let common_mode = (v(outp) + v(outn)) / 2
wrdata integrator_cm.txt common_mode
.endc
.end
