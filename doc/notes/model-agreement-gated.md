# Model three counts from the transistors

On the circuit with the comparator's clock gate, the model closed conversion 4 of the rising ramp three clocks after the transistors (N_tot 509 against 506), so `error_counts` read 3 against the specification's 2 (`.ci/run` at 7e0c923).
The same model read 2 on the circuit before the gate.

Cause: not found yet. The model takes only VOUT from the transistors when it hands over after conversion 3, and leaves out the comparator's kickback, which changed with the gate, since the comparator now idles in most periods.

Fix: none yet; `model_agreement` is listed as pending, as the first recorded attempt.

## Since the matched units

With the matched DAC units and WE held at VCM through power-up and reset (commit 5860e00), the model reads 1 count from the transistors (`error_counts`, `.ci/run` at 5860e00 and `signoff sim signoff/swelta.toml channel model --corner tt` on the same cells), so `model_agreement` is met and no longer pending.
WE now leaves reset at VCM where it left it 4 mV above before, and the first firing after release is 13 us long where it was about 70 us, so less electrode charge is in transit when the model takes over after conversion 3.
That agrees with the handover as the cause, but it was not shown separately: the comparator's kickback is still outside the model, and the stored comparisons at ss_cold and ff_hot were not rerun.
