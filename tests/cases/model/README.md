# Model bench records

Each folder holds the two files that the model bench (`python3 -m model.bench`) wrote in one run folder: `parameters.json`, the parameters from the held deck, and `running.json`, the transistors' figures and the simulated terms beside them. They were copied unchanged from runs of `signoff sim signoff/novrip.toml model --corner C --samples 3` made while the bench was written, on the netlists of commit fd040cd (the input chopper in one row, the integrator before its output reference followed the cascode gates), with the extracted transconductor. The tests in `tests/test_model_records.py` judge the model on them without a simulation, so they stay valid as records of that netlist while the circuit moves on.
