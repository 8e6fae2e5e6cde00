.subckt bafsett_core vdd vss ibias in inn sense out
xbias vdd vss ibias vbp vbn tail bafsett_bias
xpair vdd vss tail in inn o1 bafsett_input_pair
.ends bafsett_core
