* runner_deck.sp
* ----------------------------------------------------------------------------
* runner_deck.sp    one diode-connected finger under the bench runner
* ----------------------------------------------------------------------------

Vsupply a 0 {vdd}
Xdut    a 0 comparator

.control
op
let level = v(a)
print level
.endc
