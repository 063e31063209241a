# Duty bench operating points

With mismatch drawn, some seeds of the duty bench had no operating point: at ss seed 12 and seed 31 failed every setting of dco::run_deck, and at ff most seeds fell back to gmin stepping and took up to four minutes each. Seed 12 at ss converged once the divider was taken out of its deck, and the nominal deck at the same code converged with the divider in.

Each duty run now takes the node voltages of the nominal operating point at its code as .nodeset lines, so the seed's solution starts beside the nominal one. At ff the 10 GOhm shunt setting let a failing deck grind through all 16 codes of the currents deck before the next setting, so the bench tries the 1 GOhm shunt first and gives each seed's currents deck one setting. Where that deck still fails, the bench takes a trial run at the nominal code and scales the nominal currents by what the run drew.
