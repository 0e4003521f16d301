feedback network and offset DAC: closed-loop gain and correction at the input
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

* supply of the DAC alone
vsupply vdd 0 {vdd}

* ideal amplifier: holds v(fbp) - v(fbn) near vin and cm near vdd/2 as the CMFB does;
* the figures use the v(fbp) - v(fbn) it reaches, so its finite gain drops out
vin vin 0 0
bdiff out_diff 0 v = 1e4 * (v(vin) - v(fbp) + v(fbn))
bcommon out_common 0 v = v(vdd) / 2 + 1e3 * (v(vdd) / 2 - v(cm))
boutp outp 0 v = v(out_common) + v(out_diff) / 2
boutn outn 0 v = v(out_common) - v(out_diff) / 2

* logic inputs at full rail, each set to 0 or 1 below
vset_en set_en 0 1
vset_sign set_sign 0 0
vset_code5 set_code5 0 0
vset_code4 set_code4 0 0
vset_code3 set_code3 0 0
vset_code2 set_code2 0 0
vset_code1 set_code1 0 0
vset_code0 set_code0 0 0
vset_gain1 set_gain1 0 0
vset_gain0 set_gain0 0 0
ben dac_en 0 v = v(vdd) * v(set_en)
bsign dac_sign 0 v = v(vdd) * v(set_sign)
bcode5 dac_code5 0 v = v(vdd) * v(set_code5)
bcode4 dac_code4 0 v = v(vdd) * v(set_code4)
bcode3 dac_code3 0 v = v(vdd) * v(set_code3)
bcode2 dac_code2 0 v = v(vdd) * v(set_code2)
bcode1 dac_code1 0 v = v(vdd) * v(set_code1)
bcode0 dac_code0 0 v = v(vdd) * v(set_code0)
bgain1 dac_gain1 0 v = v(vdd) * v(set_gain1)
bgain0 dac_gain0 0 v = v(vdd) * v(set_gain0)

xfb outp outn fbp fbn cm 0 feedback_network
xdac fbp fbn dac_en dac_sign dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0
+ dac_gain1 dac_gain0 vdd 0 offset_dac

.control
* worst figures over every case
let gain_error_max = 0
let correction_error_max = 0
let zero_code_max = 0
let cm_shift_max = 0
let supply_current_max = 0
let cm_shift_code63 = 0
let cm_shift_disabled = 0
let supply_current_code0 = 0
let gain_code0 = 0

foreach supply 1.6 1.8 2.0
  alter vsupply dc = $supply
  foreach enable 1 0
    alter vset_en dc = $enable
    * with dac_en low, code 63 at the largest range is enough
    if $enable = 1
      set gains = ( 0 1 2 3 )
      set codes = ( 0 1 21 32 42 63 )
    else
      set gains = ( 0 )
      set codes = ( 63 )
    end
    foreach sign 0 1
      alter vset_sign dc = $sign
      foreach gain $gains
        let g1 = floor($gain / 2)
        let g0 = $gain - 2 * g1
        alter vset_gain1 dc = $&g1
        alter vset_gain0 dc = $&g0
        foreach code $codes
          let c5 = floor($code / 32)
          let c4 = floor($code / 16) - 2 * floor($code / 32)
          let c3 = floor($code / 8) - 2 * floor($code / 16)
          let c2 = floor($code / 4) - 2 * floor($code / 8)
          let c1 = floor($code / 2) - 2 * floor($code / 4)
          let c0 = $code - 2 * floor($code / 2)
          alter vset_code5 dc = $&c5
          alter vset_code4 dc = $&c4
          alter vset_code3 dc = $&c3
          alter vset_code2 dc = $&c2
          alter vset_code1 dc = $&c1
          alter vset_code0 dc = $&c0

          alter vin dc = 0
          op
          let out0 = v(outp) - v(outn)
          let fb0 = v(fbp) - v(fbn)
          let cm_shift = (v(outp) + v(outn)) / 2 - $supply / 2
          let supply_current = -i(vsupply)
          set keep = ( $&out0 $&fb0 $&cm_shift $&supply_current )
          destroy all
          alter vin dc = 1m
          op
          let out1 = v(outp) - v(outn)
          let fb1 = v(fbp) - v(fbn)
          set keep = ( $keep $&out1 $&fb1 )
          destroy all
          let out0 = $keep[1]
          let fb0 = $keep[2]
          let cm_shift = $keep[3]
          let supply_current = $keep[4]
          let out1 = $keep[5]
          let fb1 = $keep[6]

          * correction: out = gain * (fb - correction)
          let gain = (out1 - out0) / (fb1 - fb0)
          let correction = fb0 - out0 / gain
          let expected = $enable * $code / 63 * 10m * $supply / 1.8 / 2^$gain * (1 - 2 * $sign)
          let gain_error = 100 * abs(gain / 100 - 1)
          if gain_error > gain_error_max
            let gain_error_max = gain_error
          end
          if abs(expected) > 0
            let correction_error = 100 * abs(correction / expected - 1)
            if correction_error > correction_error_max
              let correction_error_max = correction_error
            end
          else
            if abs(correction) > zero_code_max
              let zero_code_max = abs(correction)
            end
          end
          if abs(cm_shift) > cm_shift_max
            let cm_shift_max = abs(cm_shift)
          end
          if supply_current > supply_current_max
            let supply_current_max = supply_current
          end
          * figures at 1.8 V
          if $supply = 1.8 & $sign = 0 & $gain = 0
            if $code = 63 & $enable = 1
              let cm_shift_code63 = cm_shift
            end
            if $enable = 0
              let cm_shift_disabled = cm_shift
            end
            if $code = 0 & $enable = 1
              let supply_current_code0 = supply_current
              let gain_code0 = gain
            end
          end
          let correction_uv = correction * 1e6
          let expected_uv = expected * 1e6
          let cm_shift_mv = cm_shift * 1e3
          let supply_current_ua = supply_current * 1e6
          echo "case vdd $supply en $enable sign $sign gain $gain code $code: gain $&gain correction_uv $&correction_uv expected_uv $&expected_uv cm_shift_mv $&cm_shift_mv idd_ua $&supply_current_ua"
        end
      end
    end
  end
end

let zero_code_uv = zero_code_max * 1e6
let cm_shift_max_mv = cm_shift_max * 1e3
let supply_current_max_ua = supply_current_max * 1e6
let cm_shift_code63_mv = cm_shift_code63 * 1e3
let cm_shift_disabled_mv = cm_shift_disabled * 1e3
let supply_current_code0_ua = supply_current_code0 * 1e6
echo "gain_code0 = $&gain_code0"
echo "cm_shift_code63_mv = $&cm_shift_code63_mv"
echo "cm_shift_disabled_mv = $&cm_shift_disabled_mv"
echo "dac_supply_current_code0_ua = $&supply_current_code0_ua"
echo "gain_error_max_pct = $&gain_error_max"
echo "correction_error_max_pct = $&correction_error_max"
echo "zero_code_correction_max_uv = $&zero_code_uv"
echo "cm_shift_max_mv = $&cm_shift_max_mv"
echo "dac_supply_current_max_ua = $&supply_current_max_ua"
.endc
.end
