novrip DAC bench: the offset DAC's correction at the input for every input word, from operating points
* The outputs are held at vdd/2, so v(fbp) - v(fbn) is the correction that the main loop
* would cancel at the input. A word holds code[5:0] in bits 0-5, gain[1:0] in bits 6-7,
* sign in bit 8 and en in bit 9, as in the DAC logic bench.
.func bit(word, k) {floor(word / pow(2, k)) - 2 * floor(word / pow(2, k + 1))}
vdd vdd 0 {vdd}
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
vword word 0 0

* input levels decoded from the word, at the rails
ben en 0 v=v(vdd)*bit(v(word), 9)
bsign sign 0 v=v(vdd)*bit(v(word), 8)
bgain1 gain1 0 v=v(vdd)*bit(v(word), 7)
bgain0 gain0 0 v=v(vdd)*bit(v(word), 6)
bcode5 code5 0 v=v(vdd)*bit(v(word), 5)
bcode4 code4 0 v=v(vdd)*bit(v(word), 4)
bcode3 code3 0 v=v(vdd)*bit(v(word), 3)
bcode2 code2 0 v=v(vdd)*bit(v(word), 2)
bcode1 code1 0 v=v(vdd)*bit(v(word), 1)
bcode0 code0 0 v=v(vdd)*bit(v(word), 0)

xfb outp outn fbp fbn cm 0 feedback_network
xdac fbp fbn en sign code5 code4 code3 code2 code1 code0 gain1 gain0 vdd 0 offset_dac

.control
op
echo "supply $&v(vdd)" > dac.txt
destroy all
let word = 0
while word < 1024
  alter vword = word
  set w = "$&word"
  op
  let correction = v(fbp) - v(fbn)
  echo "$w $&correction" >> dac.txt
  destroy all
  let word = word + 1
end
.endc
.end
