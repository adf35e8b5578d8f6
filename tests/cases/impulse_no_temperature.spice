* impulse_no_temperature.spice
* ----------------------------------------------------------------------------
* impulse_no_temperature.spice    model lines without a temperature
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
