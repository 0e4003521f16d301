novrip DAC zero bench: the offset DAC's correction at the input for the words that ask for none, from operating points
* As the DAC bench, outputs held at vdd/2, for code 0 with dac_en high and low and code 63
* with dac_en low, at every gain and sign. Each word is code + 64 * gain + 256 * sign + 512 * en.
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
echo "supply $&v(vdd)" > dac_zero.txt
destroy all
foreach base 0 63 512
  let setting = 0
  while setting < 8
    let word = $base + 64 * setting
    alter vword = word
    set w = "$&word"
    op
    let correction = v(fbp) - v(fbn)
    echo "$w $&correction" >> dac_zero.txt
    destroy all
    let setting = setting + 1
  end
end
.endc
.end
