* Whole macro with the controller's gate netlist in d_cosim

.include ../spice/sar_adc.spice
.include ../build/logic/sar_ctrl_cosim.spice
.include fixture.spice

* Hold trtol at 3, which the configuration's xtrtol keeps with the bridges in the deck
* Chosen by the trip-point spread of every decision (run records, Step control): on the retuned, extracted
* comparator this holds one trip point at every corner without the time grid that the comparator needed
* before its third retuning
.options klu reltol=1e-4 trtol=3 bypass=1
