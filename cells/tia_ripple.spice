.subckt tia_ripple tsp tsn rngb rngq vdd vss

* tail ripple cancellation
* the tia's tail drains follow vdd with the pairs, and their capacitance to the substrate draws
* ripple current into the pairs. a capacitor from vdd into each degenerated source takes the same
* current off the tail.
xcnp tsp vdd sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 $ 120 ff, 1.5 times the drain capacitance because the degeneration passes two thirds on
xcnn tsn vdd sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 $ matches xcnp

* bypass switch gate line
* the switch gate capacitance sits on midp and fbp, which follow vdd, so the gates follow vdd too
xrsw rngb rngq vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 90 kohm, 4 mhz corner with xcsw
xcsw rngq vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 450 ff, ten times the switch gates, so they follow vdd
.ends tia_ripple
