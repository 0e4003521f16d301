clock driver: non-overlap, d and db crossing, edges and supply current
.options reltol=1e-4

vsupply vdd 0 {vdd}
.csparam supply = {vdd}

* phases with 50 ns gaps and 5 ns edges through 1 kOhm
vph1 ph1_unit 0 pulse(0 1 0 5n 5n 9.945u 20u)
vph2 ph2_unit 0 pulse(0 1 10u 5n 5n 9.945u 20u)
bph1 ph1_source 0 v = v(ph1_unit) * v(vdd)
bph2 ph2_source 0 v = v(ph2_unit) * v(vdd)
rph1 ph1_source ph1 1k
rph2 ph2_source ph2 1k

xdut ph1 ph2 c1 c1b c2 c2b d db vdd 0 clock_driver

* loads of the choppers
cload_c1 c1 0 150f
cload_c1b c1b 0 150f
cload_c2 c2 0 150f
cload_c2b c2b 0 150f
cload_d d 0 500f
cload_db db 0 500f

.control
save v(c1) v(c1b) v(c2) v(c2b) v(d) v(db) v(ph1) v(ph2) i(vsupply)
tran 0.05n 45u 0 2n
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* non-overlap of c1 and c2 at mid-rail, then at 10% (true lines) and 90% (complements)
meas tran c1_fall when v(c1)=half fall=1 from=25u to=35u
meas tran c2_rise when v(c2)=half rise=1 from=25u to=35u
meas tran c2_fall when v(c2)=half fall=1 from=35u to=45u
meas tran c1_rise when v(c1)=half rise=1 from=35u to=45u
meas tran c1_off when v(c1)=low fall=1 from=25u to=35u
meas tran c2_on when v(c2)=low rise=1 from=25u to=35u
meas tran c2_off when v(c2)=low fall=1 from=35u to=45u
meas tran c1_on when v(c1)=low rise=1 from=35u to=45u
meas tran c1b_off when v(c1b)=high rise=1 from=25u to=35u
meas tran c2b_on when v(c2b)=high fall=1 from=25u to=35u
meas tran c2b_off when v(c2b)=high rise=1 from=35u to=45u
meas tran c1b_on when v(c1b)=high fall=1 from=35u to=45u
let nonoverlap_12_ns = (c2_rise - c1_fall) * 1e9
let nonoverlap_21_ns = (c1_rise - c2_fall) * 1e9
let nonoverlap_12_edge_ns = (c2_on - c1_off) * 1e9
let nonoverlap_21_edge_ns = (c1_on - c2_off) * 1e9
let nonoverlap_12_complement_ns = (c2b_on - c1b_off) * 1e9
let nonoverlap_21_complement_ns = (c1b_on - c2b_off) * 1e9
echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
echo "nonoverlap_12_edge_ns = $&nonoverlap_12_edge_ns"
echo "nonoverlap_21_edge_ns = $&nonoverlap_21_edge_ns"
echo "nonoverlap_12_complement_ns = $&nonoverlap_12_complement_ns"
echo "nonoverlap_21_complement_ns = $&nonoverlap_21_complement_ns"

* d and db: crossing level at both edges, and the lowest of the higher one
meas tran cross_fall when v(d)=v(db) from=29.9u to=30.2u
meas tran cross_rise when v(d)=v(db) from=39.9u to=40.2u
meas tran d_cross_rise_v find v(d) at=cross_rise
meas tran d_cross_fall_v find v(d) at=cross_fall
let upper = (v(d) + v(db) + abs(v(d) - v(db))) / 2
meas tran upper_min min upper from=25u to=45u
let d_cross_rise_frac = d_cross_rise_v / supply
let d_cross_fall_frac = d_cross_fall_v / supply
let upper_min_frac = upper_min / supply
echo "d_cross_at_ph1_rise_v = $&d_cross_rise_v"
echo "d_cross_at_ph1_fall_v = $&d_cross_fall_v"
echo "d_cross_min_fraction_of_vdd = $&upper_min_frac"

* delays from the phases at mid-rail, and 10 to 90% edges
meas tran ph1_rise when v(ph1)=half rise=1 from=35u to=45u
meas tran ph1_fall when v(ph1)=half fall=1 from=25u to=35u
meas tran d_rise when v(d)=half rise=1 from=35u to=45u
meas tran d_fall when v(d)=half fall=1 from=25u to=35u
let delay_c1_rise_ns = (c1_rise - ph1_rise) * 1e9
let delay_c1_fall_ns = (c1_fall - ph1_fall) * 1e9
let delay_d_rise_ns = (d_rise - ph1_rise) * 1e9
let delay_d_fall_ns = (d_fall - ph1_fall) * 1e9
echo "delay_c1_rise_ns = $&delay_c1_rise_ns"
echo "delay_c1_fall_ns = $&delay_c1_fall_ns"
echo "delay_d_rise_ns = $&delay_d_rise_ns"
echo "delay_d_fall_ns = $&delay_d_fall_ns"
meas tran c1_r10 when v(c1)=low rise=1 from=35u to=45u
meas tran c1_r90 when v(c1)=high rise=1 from=35u to=45u
meas tran c1_f90 when v(c1)=high fall=1 from=25u to=35u
meas tran c1_f10 when v(c1)=low fall=1 from=25u to=35u
meas tran d_r10 when v(d)=low rise=1 from=35u to=45u
meas tran d_r90 when v(d)=high rise=1 from=35u to=45u
meas tran d_f90 when v(d)=high fall=1 from=25u to=35u
meas tran d_f10 when v(d)=low fall=1 from=25u to=35u
let c1_rise_ns = (c1_r90 - c1_r10) * 1e9
let c1_fall_ns = (c1_f10 - c1_f90) * 1e9
let d_rise_ns = (d_r90 - d_r10) * 1e9
let d_fall_ns = (d_f10 - d_f90) * 1e9
echo "c1_rise_time_ns = $&c1_rise_ns"
echo "c1_fall_time_ns = $&c1_fall_ns"
echo "d_rise_time_ns = $&d_rise_ns"
echo "d_fall_time_ns = $&d_fall_ns"

* settled levels
meas tran c1_high_v avg v(c1) from=25u to=29u
meas tran c1_low_v avg v(c1) from=35u to=39u
meas tran d_high_v avg v(d) from=25u to=29u
meas tran d_low_v avg v(d) from=35u to=39u

* average supply current over one period
meas tran supply_avg avg i(vsupply) from=20u to=40u
let supply_current_ua = -supply_avg * 1e6
echo "supply_current_ua = $&supply_current_ua"
.endc
.end
