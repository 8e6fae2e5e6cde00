* bafsett top level, written by hand over the five xschem leaves
*
* sign chain: in up, M2 current down, o1 down, M6 current down, out up.
* bafsett_core leaves both feedback wires open (inn to the pair, sense to
* the comparators) so the loop bench can break either one.

.subckt bafsett_core vdd vss ibias in inn sense out
xbias vdd vss ibias vbp vbn tail bafsett_bias
xpair vdd vss tail in inn o1 bafsett_input_pair
xout vdd vss vbp vbn o1 up_n out bafsett_output_stage
xcmp vdd vss vbp vbn in sense up_n dn bafsett_comparators
xaux vdd vss up_n dn out bafsett_auxiliary
.ends bafsett_core

.subckt bafsett vdd vss ibias in out
xcore vdd vss ibias in out out out bafsett_core
.ends bafsett
