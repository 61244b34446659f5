* Whole macro with the controller's gate netlist in d_cosim

.include ../spice/sar_adc.spice
.include ../build/logic/sar_ctrl_cosim.spice
.include fixture.spice

* Hold trtol at 3, which the configuration's xtrtol keeps with the bridges in the deck
* Chosen by the trip-point spread of every decision (run records, Step control). The comparator integrates for
* up to 6 ns at ss_cold, and at reltol 1e-4 the decisions of one transfer run disagreed by 0.25 LSB there.
.options klu reltol=5e-5 trtol=3 bypass=1
