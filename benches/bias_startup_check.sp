Row bias and one tap from a supply ramp, reference late and before the supply
.include column_bias.spice

* Ideal references throughout, so every copy has the steady copy's levels.
.param ramp=10u late=15u

vsupply0 supply0 0 {vdd}
iset0 0 iref0 10u
xsteady iref0 0 vbn0 vbc0 vbp0 vcasn0 vcasp0 vabn0 vabp0 supply0 0 column_bias

vsupply2 supply2 0 pwl(0 0 {ramp} {vdd})
iset2 0 iref2 pwl(0 0 {late} 0 {late+0.1u} 10u)
xlate iref2 0 vbn2 vbc2 vbp2 vcasn2 vcasp2 vabn2 vabp2 supply2 0 column_bias

vsupply3 supply3 0 pwl(0 0 {ramp} {vdd})
iset3 0 iref3 10u
xearly iref3 0 vbn3 vbc3 vbp3 vcasn3 vcasp3 vabn3 vabp3 supply3 0 column_bias

.control
tran 10n 30u
let above = v(iref3) - v(supply3)
meas tran iref_above_vdd_v max above

* last time each line is 10 mV or more from the steady copy
foreach line vbn vbc vbp vcasn vcasp vabn vabp
  let error = abs(v({$line}2)-v({$line}0))
  meas tran {$line}_late_at when error=0.01 fall=last
  let error = abs(v({$line}3)-v({$line}0))
  meas tran {$line}_early_at when error=0.01 fall=last
end
.endc
.end
