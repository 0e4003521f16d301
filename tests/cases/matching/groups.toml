# the transconductor's groups, for the typed-in cell demo
[demo]
dummy_gate = "vss"
reach_um = 1.5

[demo.roles]
pair_a = { gate = "gate_a", nets = ["outp", "tail"], fingers = 4 }
pair_b = { gate = "gate_b", nets = ["outn", "tail"], fingers = 4 }
straight_a = { gate = "c1", nets = ["inp", "gate_a"], fingers = 4 }
straight_b = { gate = "c1", nets = ["inn", "gate_b"], fingers = 4 }
cross_a = { gate = "c2", nets = ["inn", "gate_a"], fingers = 4 }
cross_b = { gate = "c2", nets = ["inp", "gate_b"], fingers = 4 }
hold_a = { plates = ["gate_a", "vss"], fingers = 1 }
hold_b = { plates = ["gate_b", "vss"], fingers = 1 }

[[demo.groups]]
name = "pair"
kind = "centroid"
a = ["pair_a"]
b = ["pair_b"]

[[demo.groups]]
name = "c1"
kind = "centroid"
a = ["straight_a"]
b = ["straight_b"]

[[demo.groups]]
name = "c2"
kind = "centroid"
a = ["cross_a"]
b = ["cross_b"]

[[demo.groups]]
name = "clocks"
kind = "centroid"
a = ["straight_a", "straight_b"]
b = ["cross_a", "cross_b"]

[[demo.groups]]
name = "hold"
kind = "mirror"
axis = "pair"
a = ["hold_a"]
b = ["hold_b"]

# extracted capacitance side against side: a net to everything, or between two nets
[[demo.sides]]
name = "gate"
a = ["gate_a"]
b = ["gate_b"]

[[demo.sides]]
name = "drain"
a = ["outp"]
b = ["outn"]

[[demo.sides]]
name = "c1_gate"
a = ["c1", "gate_a"]
b = ["c1", "gate_b"]

[[demo.sides]]
name = "c2_gate"
a = ["c2", "gate_a"]
b = ["c2", "gate_b"]
