# Preset hold stretched by a recompute of the gains after reset

The first preset start through the d_cosim wrapper held the fine code for 28 cycles instead of 8. The gain block started a division of Kp and Ki on the first edge after reset, from the reset value of G, and the GAIN write on cycle 1 had to wait for that division to end before its own could start. The hold waits until Kp and Ki are ready, so it lasted two divisions.

The reset values of Kp and Ki already match the reset G, so no division runs after reset, and a write during a division now starts it again at once. Kp and Ki are ready 16 cycles after a GAIN write. A preset script must still write GAIN at least 17 cycles before the first filter update (tests/cases/logic_preset_script.txt writes it on cycle 1 and CTRL on cycle 20).
