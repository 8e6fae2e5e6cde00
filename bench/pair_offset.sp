* bafsett input pair offset: pair and mirror into M6, unity gain through the pair alone
.include bench/dataline.spice

vdd vdd 0 pwl 0 0 10u {vdd}
ib ibias 0 pwl 0 0 10u 10u
rb ibias 0 10meg
vin in 0 2.5
xbias vdd 0 ibias vbp vbn tail bafsett_bias
xpair vdd 0 tail in out o1 bafsett_input_pair
xout vdd 0 vbp vbn o1 out bafsett_output_stage
xline out far dataline

.save v(in) v(out)

.control
tran 10n 40u
meas tran vout find v(out) at=39.9u
meas tran vout_early find v(out) at=35u
meas tran vinp find v(in) at=39.9u
let offset_mv = 1e3*(vout - vinp)
let drift_uv = 1e6*abs(vout - vout_early)
print offset_mv drift_uv
.endc
.end
