# Comparator bench: the DCO step searched its bands at tt

## Symptom

`make ddlc CORNER=ss` and `CORNER=ff` printed the DCO near 3.0 GHz at band 12, fine 452 (2.335 GHz at ss, 3.886 GHz at ff) and near 1.5 GHz at band 0, fine 463 (1.158 and 1.977 GHz), the codes that tt gives.

## Cause

The bench passes its corner to the trip, noise and power decks, but the band search (`dco::band_for` and `dco::frequency` in bench/lib/dco.tcl) takes the corner from SIGNOFF_CORNER, which only signoff sets. Run by hand, the search ran at tt, and only the final runs at the chosen codes ran at the bench's corner.

## Fix

bench/ddlc_tb.tcl sets SIGNOFF_CORNER to its corner before it runs anything, so the DCO helpers search at that corner too. The header still comes from the corner table, because SIGNOFF_HEADER stays unset.
