novrip model bench: whole circuit with the choppers held in either phase, the ripple loop held, then running on a servo
.include netlist/novrip.spice
.include benches/bridge_load.inc
.param phase1=1 running=0

* supply and bridge
vdd vdd 0 {vdd}
vbridge br 0 {vdd}
vsigp inp bp dc 0 ac 0.5
vsign bn inn dc 0 ac 0.5

* chopping phases held through 1 kOhm, ripple loop enable
vph1 ph1_held 0 {vdd*phase1}
rph1 ph1_held ph1 1k
vph2 ph2_held 0 {vdd*(1-phase1)}
rph2 ph2_held ph2 1k
vrrl rrl_en 0 {vdd*running}

* DAC off, Gm2 fed from the loop break
xdut vdd 0 inp inn outp outn ph1 ph2 rrl_en 0 0 0 0 0 0 0 0 0 0 fbp fbn cm gm2_p gm2_n cm novrip_core

* main loop closed at DC, open above a millihertz, injected on one side
lopen_p fbp gm2_p 1e9
lopen_n fbn gm2_n 1e9
cinject_p gm2_p inject 1e3
cinject_n gm2_n 0 1e3
vinject inject 0 dc 0 ac 0

* The first stage's outputs go to AC ground through these when they are altered to 1 F,
* so that a transconductance is read as a current that no capacitor of the circuit sets.
* At 1e-18 F they are open.
cshort_p xdut.op short_p 1e-18
cshort_n xdut.on short_n 1e-18
vshort_p short_p 0 dc 0
vshort_n short_n 0 dc 0

* differential test current into the outputs, for the capacitance between O and the outputs
iprobe outn outp dc 0 ac 0

* The integrator's DC feedback while it runs, in parallel with the hold switches, which
* short it out while rrl_en is low. Buffers sense the outputs' difference, so that nothing
* but Cint loads them, and 1 kOhm drives the summing nodes against their 22 to 35 MOhm
* pseudo-resistors. A drive on the servo moves Gm5, and vshift moves the summing nodes
* together.
* Running, the servo holds the summing nodes' common mode at ref_in, the pseudo-resistors'
* rest, where the running loop keeps them (1.4 mV away in the running transient at tt
* sample 1). Held at the integrator's output common mode instead, 0.1 V higher, the
* integrator's offset, which moves with its inputs' common mode, read 154 against 52 uV
* there, and the pseudo-resistors' current had a tenth of the slope that it has at rest. With the
* loop held the hold switches tie the summing nodes to the integrator's outputs, so there
* the servo follows the outputs' common mode and draws nothing.
eservo_p buffer_p shift xdut.xrrl.int_p xdut.xrrl.int_n 0.5
eservo_n buffer_n shift xdut.xrrl.int_n xdut.xrrl.int_p 0.5
bref reference 0 v={running}*v(xdut.xrrl.ref_in)+(1-{running})*(v(xdut.xrrl.int_p)+v(xdut.xrrl.int_n))/2
vshift shift reference dc 0 ac 0
vservo_p servo_p buffer_p dc 0 ac 0
vservo_n servo_n buffer_n dc 0 ac 0 180
rservo_p servo_p xdut.xrrl.sum_n 1k
rservo_n servo_n xdut.xrrl.sum_p 1k

* capacitors of the netlist, each on its own source
CAPACITORS

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

foreach phase 1 0
  alterparam phase1 = $phase
  reset
  op
  let vod = v(outp) - v(outn)
  let vfb = v(fbp) - v(fbn)
  wrdata held_{$phase}.txt vod vfb

  * bridge drive: feedback ratio, then Gm1 into O held at AC ground
  alter @vsigp[acmag] = 0.5
  alter @vsign[acmag] = 0.5
  alter @vinject[acmag] = 0
  alter @iprobe[acmag] = 0
  alter cshort_p = 1e-18
  alter cshort_n = 1e-18
  ac dec 1 10 1k
  let ratio = mag(v(fbp) - v(fbn)) / mag(v(outp) - v(outn))
  let stage = mag(v(outp) - v(outn)) / mag(v(xdut.op) - v(xdut.on))
  wrdata ratio_{$phase}.txt ratio stage
  CAPACITOR_CURRENTS
  alter cshort_p = 1
  alter cshort_n = 1
  ac dec 1 10 1k
  let gm1 = mag(i(vshort_p) - i(vshort_n)) / mag(v(inp) - v(inn))
  wrdata gm1_{$phase}.txt gm1

  * injection at Gm2: its current into O, then the loop gain
  alter @vsigp[acmag] = 0
  alter @vsign[acmag] = 0
  alter @vinject[acmag] = 1
  ac dec 1 10 1k
  let gm2 = mag(i(vshort_p) - i(vshort_n)) / mag(v(gm2_p) - v(gm2_n))
  wrdata gm2_{$phase}.txt gm2
  alter cshort_p = 1e-18
  alter cshort_n = 1e-18
  ac dec 1 10 1k
  let loop = mag(v(fbp) - v(fbn)) / mag(v(gm2_p) - v(gm2_n))
  wrdata loop_{$phase}.txt loop

  * Current into the outputs with O at AC ground: what flows into O is the Miller
  * capacitance's. Only the differential current's imaginary part at 100 kHz is read,
  * because each side also carries a common-mode current and a conductive one that
  * grows at low frequency (28 times the Miller current on one side at 1 kHz).
  alter @vinject[acmag] = 0
  alter @iprobe[acmag] = 1e-6
  alter cshort_p = 1
  alter cshort_n = 1
  ac dec 1 1k 100k
  let miller = imag((i(vshort_p) - i(vshort_n)) / (v(outp) - v(outn))) / (2 * pi * real(frequency))
  wrdata miller_{$phase}.txt miller
  alter @iprobe[acmag] = 0
  alter cshort_p = 1e-18
  alter cshort_n = 1e-18
end

* integrator running on the servo: its offset, then its gain and Gm5 from a drive on the servo
alterparam phase1 = 1
alterparam running = 1
reset
op
let summing = v(xdut.xrrl.sum_p) - v(xdut.xrrl.sum_n)
let integrated = v(xdut.xrrl.int_p) - v(xdut.xrrl.int_n)
let level = (v(xdut.xrrl.sum_p) + v(xdut.xrrl.sum_n)) / 2
let leak = i(vservo_p) - i(vservo_n)
let common = i(vservo_p) + i(vservo_n)
wrdata integrator_offset.txt summing integrated
wrdata summing_point_1.txt level leak common
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0
alter @vinject[acmag] = 0
alter @iprobe[acmag] = 0
alter @vservo_p[acmag] = 0.5
alter @vservo_n[acmag] = 0.5
alter cshort_p = 1e-18
alter cshort_n = 1e-18
ac dec 1 0.1 1k
let integrator_gain = mag(v(xdut.xrrl.int_p) - v(xdut.xrrl.int_n)) / mag(v(xdut.xrrl.sum_p) - v(xdut.xrrl.sum_n))
let zero = 0 * integrator_gain
wrdata integrator_gain.txt integrator_gain zero
alter cshort_p = 1
alter cshort_n = 1
ac dec 1 10 1k
let gm5 = mag(i(vshort_p) - i(vshort_n)) / mag(v(xdut.xrrl.int_p) - v(xdut.xrrl.int_n))
wrdata gm5.txt gm5

* Summing nodes moved together at 0.1 Hz, where Cs and Cint are open against the
* pseudo-resistors: how the currents that the nodes draw change with their level. Operating
* points at other shifts of vshift fell back to transient ones at some seeds.
alter @vservo_p[acmag] = 0
alter @vservo_n[acmag] = 0
alter @vshift[acmag] = 1
alter cshort_p = 1e-18
alter cshort_n = 1e-18
ac lin 1 0.1 0.1
let moved = (v(xdut.xrrl.sum_p) + v(xdut.xrrl.sum_n)) / 2
let leak_slope = real((i(vservo_p) - i(vservo_n)) / moved)
let common_slope = real((i(vservo_p) + i(vservo_n)) / moved)
wrdata summing_1.txt leak_slope common_slope

* The same in the other held phase, where CH4 gives each sense node to the other summing
* node. Running, CH4 alternates what the sense nodes draw between the summing nodes, so
* only the mean of the two phases is left.
alterparam phase1 = 0
reset
op
let level = (v(xdut.xrrl.sum_p) + v(xdut.xrrl.sum_n)) / 2
let leak = i(vservo_p) - i(vservo_n)
let common = i(vservo_p) + i(vservo_n)
wrdata summing_point_0.txt level leak common
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0
alter @vinject[acmag] = 0
alter @iprobe[acmag] = 0
alter @vservo_p[acmag] = 0
alter @vservo_n[acmag] = 0
alter @vshift[acmag] = 1
ac lin 1 0.1 0.1
let moved = (v(xdut.xrrl.sum_p) + v(xdut.xrrl.sum_n)) / 2
let leak_slope = real((i(vservo_p) - i(vservo_n)) / moved)
let common_slope = real((i(vservo_p) + i(vservo_n)) / moved)
wrdata summing_0.txt leak_slope common_slope

.endc
.end
