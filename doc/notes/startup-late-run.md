# The start-up bench's late run: a time-out at ff_hot, a ringing meter and a slow tt

The start-up bench (benches/startup.sp) runs twice: with IBIAS from the start, for the rows, and with the supply over 20 us and IBIAS ramped in from 30 to 40 us, for the reset time that the datasheet asks of a host after IBIAS is valid.

## What failed

In the `.ci/run` at 5860e00 the bench at ff_hot (DAC extracted) did not finish within sign-off's 30 minutes, so its four rows at ff_hot ended in an error rather than a figure.
Its log held the first run's figures (62.6, 130.8, 63.1 and 129.8 us), so the time went into the late run.

The late run also gave the reference sink 259.8 us after IBIAS at tt (DAC extracted) and at ff_hot (schematic), which is the last time point of the run less 40 us: the reference sink never seemed to settle.

## Cause

Time: until IBIAS arrives, every current of the bias cell and the array is a leakage current, and with the step held to 250 ns the solver rejected about one step in four on the sink copy.
A scratch copy of the late run at ff_hot (schematic) took 650 s for its first 30 us, 3603 time points, where 1 nA of IBIAS in place of none, `option gmin=1e-11` or a 1 us step limit each took 3 to 5 s.
`method=gear` alone at 250 ns did not help.
The sparse solver after `reset` made it worse: ngspice re-loads the circuit on `reset` and forgets `option klu`, so the bench sets it again after `reset`.

Reference sink: with the trapezoidal rule the current in the reference sink's meter alternated between 201.31 and 199.57 nA from one step to the next to the end of the run at ff_hot, 0.9 % peak to peak, and the bench takes the last point as the final value.
Its mean, 200.44 nA, had settled, but the 0.1 % band around the last point excluded every second point, so the last time outside it fell next to the run's end.

## Fix

- The late run holds its step to 1 us, as the start-up reset bench does. The settle times keep a resolution of 1 us, against a 70 us row.
- Both runs integrate with gear, which damps the alternation; the charge benches already do.
- 1 nA of IBIAS before 30 us and a larger gmin were not kept, because both change the circuit before the bias arrives: with 1 nA the late run's currents settled 8 to 10 us sooner.

Scratch copies of the bench's deck at ff_hot, one ngspice thread each (times after the supply ramp for the first run, after IBIAS is valid at 40 us for the late run):

| Run | Sink units | Source units | Reference sink | Reference source | Time |
|---|---|---|---|---|---|
| schematic, trapezoidal, late step 250 ns (`signoff sim`, 5860e00 and the KLU fix) | 61.3, late 89.3 | 129.6, late 169.3 | 61.8, late 259.8 | 129.1, late 169.3 | 11.0 CPU min |
| schematic, gear, late step 1 us | 61.2, late 87.2 | 129.0, late 168.2 | 62.0, late 88.2 | 129.0, late 168.2 | 1.9 min |
| DAC extracted, trapezoidal, late step 1 us (`signoff sim`) | 62.6, late 89.9 | 130.8, late 170.9 | 63.1, late 259.9 | 129.8, late 170.9 | |
| DAC extracted, gear, late step 1 us | 62.5, late 89.8 | 129.8, late 170.8 | 63.0, late 89.8 | 129.8, late 170.8 | 2.3 min |

Gear moves no settle time by more than 1.1 us against the trapezoidal runs, apart from the reference sink's ringing, and the start-up rows and their misses stand as before.
Neither setting was judged against a tight run (a smaller reltol and step), as the channel bench's settings were: the settle times are not identical to the earlier runs, but within 1.1 us of them, against a 70 us row that the sink side meets by 7 us and the source side misses by 42 us or more.

## The late run under sign-off's start-up file

In the `.ci/run` at be5ec10, with gear and the 1 us step, the start-up bench still took 15 minutes of wall time at tt and 8 at ff_hot on the loaded machine, where a copy of the same tt deck took 1.7 minutes by itself.
The difference is sign-off's start-up file, which sets `ngbehavior=hsa`: with it, the late run at tt took 4448 time points against 602 without it and gave settle times 0.03 us apart, and the first 32 us alone (bias absent) did not finish in 4 minutes where they took 3 s without it.
With 100 pA of IBIAS in place of none the same 32 us took 3 s in that mode too, but the late run's settle times then came 7.6 us sooner (78.4 against 86.0 us for the sink units at tt), so a small pre-bias would not measure the case that it stands for.

The late run therefore left CI: it runs only with `late = 1`, through `make startup-late` at the three corners, and the datasheet takes the reset time after IBIAS from that run.
CI keeps the early run, which gives the start-up rows, and the start-up reset bench, which brings IBIAS in late for WE.
