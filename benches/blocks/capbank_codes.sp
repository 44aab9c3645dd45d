capacitor bank codes in the filter bias
.param code=13

vsupply vdd 0 {vdd}
vtop top 0 dc 0.35 ac 1
vbot bot 0 dc 0.35
vbit0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vbit1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vbit4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xbank top bot b0 b1 b2 b3 b4 vdd 0 capbank
xfixed top bot capfixed

.control
foreach code 0 1 13 30 31
  alterparam code=$code
  reset
  ac lin 15 4meg 5.4meg
  let cap = imag(i(vbot))/(2*pi*frequency)
  let loss = 100*real(i(vbot))/imag(i(vbot))
  let ctop = -imag(i(vtop))/(2*pi*frequency)
  let cpf = cap[0]*1e12
  let loss54 = loss[length(loss)-1]
  let ctoppf = ctop[0]*1e12
  echo "c_code{$code}_pf = $&cpf"
  echo "loss_code{$code}_pct = $&loss54"
  echo "top_load_code{$code}_pf = $&ctoppf"
  set c{$code} = $&cpf
  set l{$code} = $&loss54
end

* series loss of one switched unit, from the switched share of code 31
let switch_loss = $l31*$c31/($c31 - $c0)
let lsb_pct = 100*($c31 - $c0)/(31*$c13)
let lsb_max_pct = 100*($c31 - $c0)/(31*$c0)
let low_ratio = $c0/$c13
let high_ratio = $c31/$c13
echo "switch_loss_pct = $&switch_loss"
echo "lsb_pct = $&lsb_pct"
echo "lsb_max_pct = $&lsb_max_pct"
echo "c_code0_ratio = $&low_ratio"
echo "c_code31_ratio = $&high_ratio"
.endc
.end
