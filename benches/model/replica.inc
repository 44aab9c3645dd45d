* replica ramp at the ends of the bank, for the model's rc(code)
.include $ROOT/cells/replica.spice
.param period=61.0948n start=10n edge=1n

vsupply vdd 0 {vdd}

* control sequence through the logic's drivers, strobe held low
venable enable 0 pwl(0 0 {start} 0 {start+edge} {vdd})
vdischarge discharge 0 pwl(0 0 {start+4*period} 0 {start+4*period+edge} {vdd} {start+6*period} {vdd} {start+6*period+edge} 0)
vcharge charge 0 pwl(0 0 {start+6*period} 0 {start+6*period+edge} {vdd})
vclock clock 0 0
xdriveen rep_en enable vdd 0 sg13g2_buf_2
xdrivedis rep_dis discharge vdd 0 sg13g2_buf_2
xdrivechg rep_chg charge vdd 0 sg13g2_buf_2
xdrivestrobe strobe clock vdd 0 sg13g2_buf_2

* code 0 and code 31 through the bit drivers
vlow low 0 0
vhigh high 0 {vdd}
xlow0 zero0 low vdd 0 sg13g2_buf_4
xlow1 zero1 low vdd 0 sg13g2_buf_4
xlow2 zero2 low vdd 0 sg13g2_buf_4
xlow3 zero3 low vdd 0 sg13g2_buf_4
xlow4 zero4 low vdd 0 sg13g2_buf_4
xhigh0 full0 high vdd 0 sg13g2_buf_4
xhigh1 full1 high vdd 0 sg13g2_buf_4
xhigh2 full2 high vdd 0 sg13g2_buf_4
xhigh3 full3 high vdd 0 sg13g2_buf_4
xhigh4 full4 high vdd 0 sg13g2_buf_4

xreplicazero zero0 zero1 zero2 zero3 zero4 rep_en rep_dis rep_chg vczero vthzero vdd 0 replica
xcomparatorzero vczero vthzero strobe zerop zeron vdd 0 strongarm
xreplicafull full0 full1 full2 full3 full4 rep_en rep_dis rep_chg vcfull vthfull vdd 0 replica
xcomparatorfull vcfull vthfull strobe fullp fulln vdd 0 strongarm

.control
save vczero vthzero vcfull vthfull rep_chg vdd
tran 0.5n 1.95u 0 2n
let half = v(vdd)[0]/2
meas tran charge_start when v(rep_chg)=$&half rise=1
let zero_difference = v(vczero) - v(vthzero)
let full_difference = v(vcfull) - v(vthfull)
meas tran zero_crossing when zero_difference=0 cross=1 td=$&charge_start
meas tran full_crossing when full_difference=0 cross=1 td=$&charge_start
let t_zero_ns = (zero_crossing - charge_start)*1e9
let t_full_ns = (full_crossing - charge_start)*1e9
print t_zero_ns t_full_ns
.endc
