.subckt bafsett_core vdd vss ibias in inn sense out
xpair vdd vss tail in inn o1 bafsett_input_pair
xcmp vdd vss vbp vbn in sense up_n dn bafsett_comparators
.ends bafsett_core
