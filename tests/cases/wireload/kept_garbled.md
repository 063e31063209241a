# Wire load doubled

The normal figures come from the sign-off report build/signoff/lawtick/spec/values.csv copied from a clean clone of commit 1111111, written 2026-12-01 10:00 UTC. Each doubled figure comes from the run log named in its row.

## Rows

| Row | Limit | Corner | Normal | Margin | Doubled | Margin | Doubled run |
|---|---|---|---|---|---|---|---|
| speed | at least 3 GHz | tt | 3.5 | +0.5 | 3.2 | +0.2 | tt/blk.log, 1111111 |
| speed | at least 3 GHz | ss | 3.2 | +0.2 | 2.95 | -0.05 | ss/blk.log, 1111111 |
| delay | at most 20 ps | tt | 11 | +9 | 15 |
| checks | at most 0 | tt | 0 | +0 | not rerun: no corner |  |  |
| lock | at most 8 ps | tt | not in the report |  | not run |  |  |
| own_margin | at least 32 | tt | 41 | +9 | 37 | +5 | tt/blk.log, 1111111 |
| own_margin | at least 32 | ss | 39 | +7 | failed: blk: no band |  | ss/blk.log, 1111111 |

## Whole transistor loop at tt

The normal figures come from build/work/loop/tt/loop.log (make loop, commit 1111111). The doubled figures come from build/work/wireload/tt/loop.log (make wireload, commit 1111111).

| Row | Limit | Normal | Margin | Doubled | Margin |
|---|---|---|---|---|---|
| lock | at most 8 ps | 5 | +3 | 7 | +1 |

## Findings

These doubled runs failed, so their rows have no doubled figure:

- ss/blk.log: exit 1, blk: no band.
- tt/blk.log: exit 1, blk: an old failure.
