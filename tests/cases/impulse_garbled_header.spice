* impulse_garbled_header.spice
* ----------------------------------------------------------------------------
* impulse_garbled_header.spice    model lines that name no model library
* ----------------------------------------------------------------------------

.lib
.include
.temp 27
