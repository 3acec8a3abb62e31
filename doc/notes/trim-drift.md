# Trim word held across temperature

The trim correction comes from capacitors on the integration nodes, and how much offset it cancels depends on the pair's integration, which follows temperature. The offset that it cancels comes mostly from threshold mismatch. A word found at one temperature therefore leaves a different offset at another, and the controller keeps its word until rst_n is pulsed.

## Run

`make trim-drift` runs comparator_trim with `--hold-from`: the same trim search as the controller's at one temperature, then, with the word held, the offset search at the other. The bench checks from ngspice's own log that the search ran at the first temperature and the measurement at the second. Both directions ran at the typical process and 1.2 V over the 20 mismatch samples of the offset rows, schematic transistors, on 2026-12-25 with the bench's Sparse solver at trtol 2 (`signoff sim signoff/shale_split.toml comparator_trim --corner tt --samples 20 --at temp=85 -D hold=--hold-from=-20`, and the same with the two temperatures swapped):

| Direction | Samples completed | Trimmed offset at the first temperature | Held offset at the second | Drift with the word held |
| --- | --- | --- | --- | --- |
| trimmed at -20 C, measured at 85 C | 20 of 20 | 0.008 to 0.289 mV | 0.008 to 0.523 mV | -0.266 to +0.813 mV |
| trimmed at 85 C, measured at -20 C | 19 of 20 | 0.023 to 0.445 mV | 0.023 to 0.836 mV | -0.609 to +0.266 mV |

Miss: in the second direction ngspice stopped sample 19 at 2.38 us, during the trim search at 85 C, with "timestep too small", the Newton run-away in the OSDI device models that the note "Comparator decisions in ngspice" describes. That sample has no figure in this run. The 2026-12-24 run of the same samples, with reruns at a second abstol, had given the same ranges as above.

The largest drift, 0.813 mV over 105 C, is 7.7 uV per degree, and it came from the sample with the largest untrimmed offset (sample 4). Every sample that completed stayed within the 0.977 mV limit with the word held over the whole range, the worst at 0.836 mV, a margin of only 0.14 mV for parts beyond these samples.

## Recalibration

The largest trimmed residual seen at any corner or temperature is 0.445 mV (tt, trimmed at 85 C). At 7.7 uV per degree, a change of 50 C adds at most 0.39 mV, which leaves 0.977 - 0.445 - 0.39 = 0.14 mV of margin. The README's port table therefore asks the user to pulse rst_n, which recalibrates in 60 cycles (100 us), after the die temperature has moved by more than 50 C since the last calibration. Supply changes were not run with the word held.

Not run: slow and fast process with the word held, and supply voltage held across.
