# Gate bench: the DCO stop's glitch level read the falling edge

## Symptom

The first runs of the gate bench's DCO stop at tt read 33 to 69 mV as the highest CKOUT level after DCO_EN fell, in all 17 phases, although every CKOUT pulse was whole. In the waveform of the phase with 69 mV, CKOUT was at 0.9 mV 12 ps after the last pulse crossed VDD/2 and at 0.0 mV from then to the end of the run.

## Cause

The measurement started each low stretch at the first sample under VDD/10 after the falling crossing. With the 2 ps step that sample lies anywhere on the falling edge between 0 and 70 mV, so the figure read the edge and not a glitch.

## Fix

The level is now taken from 30 ps after each falling crossing of VDD/2 to 30 ps before the next rising one, or to the end of the run after the last pulse (gate_stop::judge in bench/lib/gate_stop.tcl). The same phases then read 0.02 mV at tt, with unchanged pulse widths. tests/gate_stop_test.tcl holds a 0.2 V bump between pulses, which must read 0.2 V without a runt, and a flat stop, which must read 0.
