* BEHAVIOURAL PUMP
* up sinks and dn sources, because the oscillator gain is negative.
* Each current rolls off over 20 mV at its compliance limit, and vc_hold pulls cp to VDD/2 through hold_resistance.
.subckt pump_behaviour up dn cp_en vc_hold cp vdd vss icp=400u low=0.45 high=1.35 hold_resistance=1k
bpump vss cp i={icp} * (v(dn) * 0.5 * (1 - tanh((v(cp) - {high}) / 0.02))
+ - v(up) * 0.5 * (1 + tanh((v(cp) - {low}) / 0.02))) / v(vdd) * (v(cp_en) > 0.5 * v(vdd) ? 1 : 0)
bhold vss cp i=(0.5 * v(vdd) - v(cp)) / {hold_resistance} * (v(vc_hold) > 0.5 * v(vdd) ? 1 : 0)
.ends
