# Chop bench figures at tt from the mismatch sweep on commit 6e567d8 (signoff sim runs/recorded.toml chop --corner tt --samples 30),
# and the model bench's parameters of the same seeds in parameters_tt_sample_N.json (signoff sim signoff/novrip.toml model
# --corner tt --samples 10, working tree of 2026-12-22). The netlist did not change between the two.

[sample_1]
gain_db = 40.0128
ripple_uv = 1.315
settle_ms = 0.14

[sample_2]
gain_db = 39.986
ripple_uv = 1.47599
settle_ms = 0.38

[sample_3]
gain_db = 39.8861
ripple_uv = 0.462066
settle_ms = 0.36

[sample_4]
gain_db = 39.9555
ripple_uv = 1.50246
settle_ms = 0.62

[sample_5]
gain_db = 39.9482
ripple_uv = 1.36487
settle_ms = 0.44

[sample_6]
gain_db = 39.9436
ripple_uv = 3.84315
settle_ms = 0.64

[sample_7]
gain_db = 40.0295
ripple_uv = 2.17317
settle_ms = 0.16

[sample_8]
gain_db = 39.9729
ripple_uv = 0.980515
settle_ms = 0.64

[sample_9]
gain_db = 39.9795
ripple_uv = 3.76851
settle_ms = 0.52

[sample_10]
gain_db = 40.0516
ripple_uv = 0.598877
settle_ms = 0.32
