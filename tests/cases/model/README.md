# Model bench records

Each folder holds the two files that the model bench (`python3 -m model.bench`) wrote in one run folder: `parameters.json`, the parameters from the held deck, and `running.json`, the transistors' figures and the simulated terms beside them. They were copied unchanged from one run of `signoff sim signoff/novrip.toml model --corner tt,slow_cold,fast_hot --samples 3`, with the extracted transconductor, on the netlists, decks and model of the commit that brought these records (the input chopper in common-centroid, the integrator's output reference between its cascode gates' followers, and the held servo holding the summing nodes' common mode at ref_in while the loop runs). model/bench.py was tidied after that run (one helper for the chop deck's schedule line) without a change to what it simulates or prints. The tests in `tests/test_model_records.py` judge the model on them without a simulation, so they stay valid as records of that netlist while the circuit moves on.
