# Lawtick

Lawtick is an all-digital integer-N PLL clock generator for ASAP7 systems on chip. It multiplies a 250 MHz reference by N = 6 to 12 and delivers 1.5 to 3.0 GHz with a loop bandwidth near 6 MHz. The oscillator is a double-capacitor relaxation DCO: one charging current from a current DAC is steered in turn into two grounded timing capacitors, and a double-differential latching comparator flips the steering when a capacitor reaches VREF (Flynn and Lidholm, A 1.2-um CMOS Current-Controlled Oscillator, sections III and IV). A 16-stage TDC compares the divided clock with the reference, and the control logic in SystemVerilog (lawtick_ctrl) searches the band, measures the loop gain, runs a PI filter on the DAC's 10-bit fine code at the reference rate, and opens the output gate at lock.

```
 REF_IN ─► refbuf ─► CKREF ──────────────┬──────────────► logic clk
                      │                  │
                      ▼ (8-stage match)  ▼
          DIV ────► tdc (16 stages) ──► TDC[15:0] ───────► logic
           ▲                                               │ BAND[4:0] FINE[9:0]
           │        vref_bias ─► VREF, VBP ─┐              │ DCO_EN BIAS_EN
  CK ◄──── dco ◄────────────────────────────┴──────────────┤ DIV_N[3:0] DIV_RSTB
   ├─────► divider ─► DIV                                  │ GATE_EN
   └─────► outgate ─► CKOUT (50 fF)  ◄─────────────────────┘
```

The analog blocks are transistor circuits on the kit's low-threshold FinFETs at 0.7 V. Leaf cells are xschem schematics in cells/, the levels above them are SPICE subcircuits in spice/, and the top level is spice/lawtick.sp. Every local net carries the corner's wire load. The logic is in rtl/, and in the benches it runs in ngspice through d_cosim. The behavioural model in model/ (a Verilog-A oscillator, the divider and gate in d_cosim, and the product's logic) runs cold start, ratio changes, restart and drift with block parameters that each bench measures on transistors at its own corner.

@RESULTS@
## Commands

You need the tools below on PATH, and the ASAP7 kit under PDK_ROOT.

| Command | What it does |
|---|---|
| `make check` | builds everything, runs the unit tests, the logic testbench and the d_cosim runs, then `signoff run signoff/lawtick.toml` |
| `make test` | unit tests, logic testbench and d_cosim runs only |
| `make netlists` | netlists the leaf cells with xschem and adds the wire load |
| `make tworun CORNER=ss` | the two-run lock bench alone at one corner (tt by default) |
| `make model CORNER=ss` | the model bench alone at one corner |
| `make loop CORNER=tt` | the whole loop on transistors for 62 reference cycles, outside sign-off (about an hour of CPU) |
| `make pulling CORNER=tt` | the whole transistor deck with the fine code held 20 codes from the preset for 15 cycles |
| `make drift CORNER=tt` | the DCO at the four temperature and supply extremes of a process corner |

`make check` is the test command, and .ci/run calls it.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (`signoff help`); only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with OSDI, d_cosim and ivlng.so | every simulation |
| xschem | netlisting the leaf cells |
| Icarus Verilog | the logic testbenches and d_cosim |
| OpenVAF | compiling the model's oscillator and the benches' reference source |
| Yosys and OpenSTA | the logic's power from its synthesised netlist |
| tclsh with tcllib | benches, measurements and tests |

`signoff run signoff/lawtick.toml` judges every row of the specification at the tt, ss and ff corners. While rows stay in signoff/pending its last line reads SIGNOFF OPEN, which is not a sign-off.

## Documents

| Document | Contents |
|---|---|
| doc/dco.md | DCO, current DAC and bias |
| doc/tdc.md | TDC and reference buffer |
| doc/divider.md, doc/outgate.md | divider and output gate |
| doc/logic.md, doc/logic_power.md | control logic, its registers, and its power |
| doc/model.md | behavioural model and the model bench |
| doc/loop.md | lock at every corner: the settling run, the transistor run and the model beside it |
| doc/design_review.rst | findings of the design review and what covers each |
| doc/notes/ | design failures met on the way, with cause and fix |
