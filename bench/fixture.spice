* ----------------------------------------------------------------------------
* fixture.spice    static tester supplies and pin levels
* ----------------------------------------------------------------------------
* Needs .param code and enable from the deck, vdd and vddd from the header.

* ============================================================================
* Supplies and references
* ============================================================================
Vdd    vdd   0 {vdd}
Vddd   vddd  0 {vddd}

* VREF follows VDD 0.6 V down, as the bench reference does in a VDD sweep
Vref   vdd   vref_force 0.6
Rref   vref_force vref  10
Ibias  vdd   ibias 10u

* ============================================================================
* Logic pins, 1 kOhm tester drivers
* ============================================================================
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

Ven    en_force    0 {vddd*enable}
Vtrim0 trim0_force 0 {vddd*bit0}
Vtrim1 trim1_force 0 {vddd*bit1}
Vtrim2 trim2_force 0 {vddd*bit2}
Vtrim3 trim3_force 0 {vddd*bit3}
Vtrim4 trim4_force 0 {vddd*bit4}
Ren    en_force    en    1k
Rtrim0 trim0_force trim0 1k
Rtrim1 trim1_force trim1 1k
Rtrim2 trim2_force trim2 1k
Rtrim3 trim3_force trim3 1k
Rtrim4 trim4_force trim4 1k

.include mode_pins.spice
