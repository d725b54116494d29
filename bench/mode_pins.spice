* ----------------------------------------------------------------------------
* mode_pins.spice    SOFT held low, OPEN flags on tester inputs
* ----------------------------------------------------------------------------
Vsoft  soft_force 0 0
Rsoft  soft_force soft 1k
Csoft  soft 0 10p

* tester input, 100 kOhm behind the pin and cable capacitance
Ropen1 open1 0 100k
Copen1 open1 0 2p
Ropen2 open2 0 100k
Copen2 open2 0 2p
