novrip DAC logic bench: every input word of the offset DAC, each leg's drive level from an operating point
* The offset DAC alone, its inputs at the rails. A word holds code[5:0] in bits 0-5,
* gain[1:0] in bits 6-7, sign in bit 8 and en in bit 9; measure/dac_logic.py compares
* each of the 22 leg drives with the code * 2^(3 - gain) the DAC's own comment gives.
vdd vdd 0 {vdd}
ven en 0 0
vsign sign 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xdac fbp fbn en sign code5 code4 code3 code2 code1 code0 gain1 gain0 vdd 0 offset_dac

.control
op
set supply = "$&v(vdd)"
echo "supply $supply" > dac_logic.txt
destroy all
let vsup = $supply
let word = 0
while word < 1024
  alter vcode0 = vsup * (word - 2 * floor(word / 2))
  alter vcode1 = vsup * (floor(word / 2) - 2 * floor(word / 4))
  alter vcode2 = vsup * (floor(word / 4) - 2 * floor(word / 8))
  alter vcode3 = vsup * (floor(word / 8) - 2 * floor(word / 16))
  alter vcode4 = vsup * (floor(word / 16) - 2 * floor(word / 32))
  alter vcode5 = vsup * (floor(word / 32) - 2 * floor(word / 64))
  alter vgain0 = vsup * (floor(word / 64) - 2 * floor(word / 128))
  alter vgain1 = vsup * (floor(word / 128) - 2 * floor(word / 256))
  alter vsign = vsup * (floor(word / 256) - 2 * floor(word / 512))
  alter ven = vsup * floor(word / 512)
  set w = "$&word"
  op
  echo "$w $&v(xdac.leg_p0) $&v(xdac.leg_p1) $&v(xdac.leg_p2) $&v(xdac.leg_p3) $&v(xdac.leg_p4) $&v(xdac.leg_p5) $&v(xdac.leg_p6) $&v(xdac.leg_p7) $&v(xdac.leg_p8) $&v(xdac.leg_p9) $&v(xdac.leg_pt) $&v(xdac.leg_n0) $&v(xdac.leg_n1) $&v(xdac.leg_n2) $&v(xdac.leg_n3) $&v(xdac.leg_n4) $&v(xdac.leg_n5) $&v(xdac.leg_n6) $&v(xdac.leg_n7) $&v(xdac.leg_n8) $&v(xdac.leg_n9) $&v(xdac.leg_nt)" >> dac_logic.txt
  destroy all
  let word = word + 1
end
.endc
.end
