# An oscillator instance short of a node runs without a word

A test deck whose lawtick_osc instance lacked its last node was meant to stop ngspice, but it ran to the end and wrote waveforms. OSDI devices accept fewer nodes than they have terminals and leave the rest unconnected, so ngspice read the model name in place of the missing node and raised no error. A deck written by hand can therefore lose an output, or shift every port by one, without a failure.

Decks now write the instance with `model::osc_instance`, which takes the nodes by port name and refuses a missing or unknown port, and the card with `model::osc_card`, which refuses a missing or non-numeric parameter. The model test checks both, and a card with a word for a number, which does stop ngspice.
