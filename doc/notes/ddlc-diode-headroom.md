# Comparator latched as soon as EN rose at ss

## Symptom

With diodes and mirrors of 24 fins at 40 nm and a 400 uA tail, the V1 half of the comparator latched at ss (125 C) as soon as EN rose, with V1 at 0.10 V, far below VREF.

## Cause

While V1 is far below VREF the input device on V1 carries the whole tail, 400 uA, into its diode. At 17 uA a fin and twice the minimum length the diode's drain rose to 0.46 V, above the tail node, which sits only a source-gate voltage above V1. The input device then had no drain-source voltage left, its share of the tail went to the VREF side, and SL rose. doc/notes/dco-comparator-load.md tells of the same effect on the previous cell.

## Fix

The diodes and mirrors have 48 fins at 20 nm, 8 uA a fin with the full tail, as in the previous cell. The diode sits at about 0.33 V at the switching point at tt. With the other sizes of that draw the V1 half then tripped 0.7 mV below VREF at ff and 9.8 mV below at ss, the rest being the early latch of doc/notes/ddlc-early-trip.md.
