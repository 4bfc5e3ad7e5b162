# Model three counts from the transistors

On the circuit with the comparator's clock gate, the model closed conversion 4 of the rising ramp three clocks after the transistors (N_tot 509 against 506), so `error_counts` read 3 against the specification's 2 (`.ci/run` at 7e0c923).
The same model read 2 on the circuit before the gate.

Cause: not found yet. The model takes only VOUT from the transistors when it hands over after conversion 3, and leaves out the comparator's kickback, which changed with the gate, since the comparator now idles in most periods.

Fix: none yet; `model_agreement` is listed as pending, as the first recorded attempt.
