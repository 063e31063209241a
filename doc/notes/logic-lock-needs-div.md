# Model bench runs without a clock never lock

After the lock detector began to count DIV edges, `signoff sim signoff/lawtick.toml model --corner tt` stopped with "the preset at hot_low did not lock before the drift". The sequence, restart and disable runs locked as before. The drift, phase-step and DAC runs of the model bench set clock to 0, which holds the divider's CK input at zero to save time steps. The logic then counts no DIV edges, so its codes sat at 8 and 9 for hundreds of cycles and lock was never declared. That is the behaviour the detector must have.

The fix belongs to the deck. Without the clock, the deck must bridge the behavioural oscillator's own DIV output (formed from its phase) onto the CK input of lawtick_model_cosim and pass a plusarg that sends that input straight to the logic's DIV instead of through the divider model. On a copy of the project with that change to bench/lib/model.tcl and model/lawtick_model_cosim.sv, `make model CORNER=tt` on commit 16be913 ran through: cold start 12.78 us, slower relock 11.28 us, no runts or early edges, peaking 0.5135 dB, rj 7.464 ps, least fine margin 350 codes, no losses of lock in either drift.
