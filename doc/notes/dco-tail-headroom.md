# DDLC tail headroom and the VREF ratio

## Question

VREF is 3/8 of VDD. The comparators have PMOS inputs, so each tail sits at VREF plus the source-gate voltage of an input device. The ratio may stay only if the tails are still in saturation at 0.665 V and -40 C, where the input threshold is highest.

## Finding

With tails of 5 uA a fin and inputs of 24 fins, the tail had 56 mV at ss, -40 C and 0.665 V with both inputs at VREF, and carried half of its saturated current. Lowering the ratio to 1/3 or 5/16 gave 75 to 85 mV and still lost a third of the current.

With the tails at 1 uA a fin (200 fins for 200 uA) and inputs at 1 uA a fin (96 fins), `dco::tail_headroom` gives these figures with both inputs at VREF from vref_bias:

| Condition | Tail VSD | gds VSD / ID |
|---|---|---|
| tt, 25 C, 0.70 V | 158 mV | 0.187 |
| ss, 125 C, 0.665 V | 177 mV | 0.207 |
| ff, -40 C, 0.735 V | 153 mV | 0.182 |
| ss, -40 C, 0.665 V | 108 mV | 0.193 |

The ratio gds VSD / ID is about 0.19 for this device anywhere in saturation (drain-induced barrier lowering), and it rises above 0.4 at the knee. The ss, -40 C row was run once by pointing SIGNOFF_HEADER at a header with the SS models, `.temp -40` and vdd = 0.665, and is not part of CI.

## Decision

The ratio stays at 3/8, and the weak-inversion tails and wide inputs keep the tails saturated. The inputs add about 6 fF to each timing node, which the DCO bench measures as part of C.
