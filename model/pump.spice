* BEHAVIOURAL PUMP
* up sinks and dn sources, because the oscillator gain is negative.
* The sink rolls off over 20 mV at low. The source rolls off at high, where the clamp takes over,
* so with dn held the net current crosses zero at high, the transistor pump's top rail.
* The clamp sinks from cp whatever dn and cp_en do, as the transistor clamp does.
* vc_hold pulls cp to VDD/2 through hold_resistance.
.subckt pump_behaviour up dn cp_en vc_hold cp vdd vss icp=400u low=0.45 high=1.35 hold_resistance=1k
bpump vss cp i={icp} * (v(dn) * 0.5 * (1 - tanh((v(cp) - {high}) / 0.02))
+ - v(up) * 0.5 * (1 + tanh((v(cp) - {low}) / 0.02))) / v(vdd) * (v(cp_en) > 0.5 * v(vdd) ? 1 : 0)
bclamp cp vss i={icp} * 0.5 * (1 + tanh((v(cp) - {high}) / 0.02))
bhold vss cp i=(0.5 * v(vdd) - v(cp)) / {hold_resistance} * (v(vc_hold) > 0.5 * v(vdd) ? 1 : 0)
.ends
