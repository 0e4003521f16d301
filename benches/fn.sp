novrip function bench: the configuration logic writes the DAC to cancel a bridge imbalance, then a full-scale 1 kHz bridge signal
* the schedule below is read by measure/function.py
.param tramp=10u
.param t_signal=0.3m t_measure=0.6m t_stop=1.6m
* The frame is written by 0.13 ms and the output has settled from it by 0.2 ms; the error
* is taken over one whole period of the signal from 0.6 ms, where the ripple loop's slow
* tail is microvolts against the 10 mV signal.
.csparam t_measure={t_measure}
.param amplitude=10m
* KLU solves this circuit in about three quarters of Sparse 1.3's time, to the same figures on the chop bench at tt
.options klu
.include netlist/novrip.spice
.include benches/bridge_load.inc
.include benches/clocks.inc

* bridge imbalance at 1.8 V, cancelled by code 63 at full scale 10 mV and the matching sign
.param offset_mv=10
.param imbalance={offset_mv/1800}

* supply and the bridge's own source, both ramped
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbridge br 0 pwl(0 0 {tramp} {vdd})

* half the full-scale signal in series with each arm
vsigp inp bp sin(0 {amplitude/2} 1k {t_signal})
vsign bn inn sin(0 {amplitude/2} 1k {t_signal})

* SPI master at 10 MHz, mode 0, 0..1 levels with 3 ns edges
* Icarus starts its inputs at 0 without an event, so a reset held low from time 0 would
* never reach the asynchronous reset. rst_n therefore falls 1 us into the supply ramp.
.param t_edge=3n t_bit=100n t_reset=1u t_release=20u t_frame=120u
* 0xDF8 holds rrl_en, dac_en, code 63 and gain 0; a negative imbalance sets the sign, bit 9
.param frame={3576 + (offset_mv < 0 ? 512 : 0)}
.func bit(word, k) {floor(word / pow(2, k)) - 2 * floor(word / pow(2, k + 1))}
vrst_n rst_n 0 pwl(0 1 {t_reset} 1 {t_reset+t_edge} 0 {t_release} 0 {t_release+t_edge} 1)
vcs_n cs_n 0 pwl(0 1 {t_frame-t_bit/2} 1 {t_frame-t_bit/2+t_edge} 0
+ {t_frame+12*t_bit+t_bit/2} 0 {t_frame+12*t_bit+t_bit/2+t_edge} 1)
vsclk sclk 0 pulse(0 1 {t_frame+t_bit/2} {t_edge} {t_edge} {t_bit/2-t_edge} {t_bit} 12)

* the frame MSB first, each bit changing on a falling SCLK edge
vmosi mosi 0 pwl(0 0 {t_frame} 0
+ {t_frame+t_edge} {bit(frame,11)} {t_frame+1*t_bit} {bit(frame,11)}
+ {t_frame+1*t_bit+t_edge} {bit(frame,10)} {t_frame+2*t_bit} {bit(frame,10)}
+ {t_frame+2*t_bit+t_edge} {bit(frame,9)} {t_frame+3*t_bit} {bit(frame,9)}
+ {t_frame+3*t_bit+t_edge} {bit(frame,8)} {t_frame+4*t_bit} {bit(frame,8)}
+ {t_frame+4*t_bit+t_edge} {bit(frame,7)} {t_frame+5*t_bit} {bit(frame,7)}
+ {t_frame+5*t_bit+t_edge} {bit(frame,6)} {t_frame+6*t_bit} {bit(frame,6)}
+ {t_frame+6*t_bit+t_edge} {bit(frame,5)} {t_frame+7*t_bit} {bit(frame,5)}
+ {t_frame+7*t_bit+t_edge} {bit(frame,4)} {t_frame+8*t_bit} {bit(frame,4)}
+ {t_frame+8*t_bit+t_edge} {bit(frame,3)} {t_frame+9*t_bit} {bit(frame,3)}
+ {t_frame+9*t_bit+t_edge} {bit(frame,2)} {t_frame+10*t_bit} {bit(frame,2)}
+ {t_frame+10*t_bit+t_edge} {bit(frame,1)} {t_frame+11*t_bit} {bit(frame,1)}
+ {t_frame+11*t_bit+t_edge} {bit(frame,0)} {t_frame+12*t_bit} {bit(frame,0)}
+ {t_frame+12*t_bit+t_edge} 0)

* configuration logic in Icarus
* One threshold at mid-level, because a band between two thresholds reads as unknown, and a
* 0 to x edge on sclk would clock the logic twice. The input bridges and the logic each add
* 2 ns, and the output bridges give 3 ns edges in place of the 1 ns defaults.
aspi [rst_n sclk cs_n mosi] [rst_n_d sclk_d cs_n_d mosi_d] spi_input
.model spi_input adc_bridge in_low=0.5 in_high=0.5 rise_delay=2n fall_delay=2n
acontrol [rst_n_d sclk_d cs_n_d mosi_d]
+ [rrl_en_d dac_en_d dac_sign_d code5_d code4_d code3_d code2_d code1_d code0_d gain1_d gain0_d] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/novrip_control.vvp"] delay=2n
apins [rrl_en_d dac_en_d dac_sign_d code5_d code4_d code3_d code2_d code1_d code0_d gain1_d gain0_d]
+ [rrl_en_u dac_en_u dac_sign_u code5_u code4_u code3_u code2_u code1_u code0_u gain1_u gain0_u] pin_level
.model pin_level dac_bridge out_low=0 out_high=1 t_rise=3n t_fall=3n

* output drivers of the logic: 1 kOhm to either rail of the ramping supply
* The pins are switched, not driven by a B-source through 1 kOhm as the clocks are, because
* that form took 25 times the Newton iterations here (107 000 against 4100 over the first 30 us).
.subckt pin_driver level pin vdd
sup vdd pin level 0 pull_up
sdown 0 pin 0 level pull_down
.model pull_up sw vt=0.5 vh=0.1 ron=1k roff=1g
.model pull_down sw vt=-0.5 vh=0.1 ron=1k roff=1g
.ends
xrrl_en rrl_en_u rrl_en vdd pin_driver
xdac_en dac_en_u dac_en vdd pin_driver
xdac_sign dac_sign_u dac_sign vdd pin_driver
xdac_code5 code5_u dac_code5 vdd pin_driver
xdac_code4 code4_u dac_code4 vdd pin_driver
xdac_code3 code3_u dac_code3 vdd pin_driver
xdac_code2 code2_u dac_code2 vdd pin_driver
xdac_code1 code1_u dac_code1 vdd pin_driver
xdac_code0 code0_u dac_code0 vdd pin_driver
xdac_gain1 gain1_u dac_gain1 vdd pin_driver
xdac_gain0 gain0_u dac_gain0 vdd pin_driver

xdut vdd 0 inp inn outp outn ph1 ph2 rrl_en dac_en dac_sign
+ dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_gain1 dac_gain0 novrip

* time steps as on the chop bench: up to 500 ns between the chopping edges
.tran 20n {t_stop} 0 500n

.control
set wr_singlescale
set wr_vecnames
* full precision, so that time steps under 0.1 ps stay apart
set numdgt=15
* ngspice lowers trtol to 1 when XSPICE devices are present. We set it back to the 7 that the
* other whole-circuit benches run at, because the logic only switches at reset and at the frame.
set xtrtol=7
save v(outp) v(outn) v(inp) v(inn) v(bp) v(bn) v(vdd)
+ v(rrl_en) v(dac_en) v(dac_sign) v(dac_code5) v(dac_code4) v(dac_code3) v(dac_code2) v(dac_code1) v(dac_code0)
+ v(dac_gain1) v(dac_gain0)
run
let vod = v(outp) - v(outn)
let vsig = v(inp) - v(bp) + v(bn) - v(inn)
let cm_offset = (v(outp) + v(outn) - v(vdd)) / 2
wrdata fn.txt vod vsig cm_offset

* each pin's lowest and highest level over the window, as a fraction of the supply
let inside = time ge t_measure
echo "pin lowest highest" > fn_pins.txt
foreach pin rrl_en dac_en dac_sign dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_gain1 dac_gain0
  let level = v($pin) / vecmax(v(vdd))
  let lowest = vecmin(level * inside + 2 * (1 - inside))
  let highest = vecmax(level * inside - 2 * (1 - inside))
  echo "$pin $&lowest $&highest" >> fn_pins.txt
end
rusage totalcputime
.endc
.end
