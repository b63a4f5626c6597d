* behavioural detector and pump, fitted to the transistor pump at each corner
* icp: pump current, ioff: offset down current, toff: its gate after each reference edge,
* treset: time both outputs stay up before the detector clears
.subckt pump_model vdd vss ref div vctrl icp=50u ioff=50u toff=1n treset=150p
ain [ref div] [dref ddiv] edge_in
.model edge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* detector
ahigh one high_level
.model high_level d_pullup(load=1e-12)
aup one dref null clear up upb detector_flop
adn one ddiv null clear dn dnb detector_flop
.model detector_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aboth [up dn] both both_and
.model both_and d_and(rise_delay=1p fall_delay=1p)
aclear both clear reset_delay
.model reset_delay d_buffer(rise_delay={treset} fall_delay=1p)

* offset gate
alate dref late gate_delay
.model gate_delay d_buffer(rise_delay={toff} fall_delay=1p)
anot late early gate_not
.model gate_not d_inverter(rise_delay=1p fall_delay=1p)
agate [dref early] gate both_and

* currents
aout [up dn gate] [up_level dn_level gate_level] level_out
.model level_out dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
bpump vss vctrl i = v(up_level, vss)*({icp}) - v(dn_level, vss)*({icp}) - v(gate_level, vss)*({ioff})
.ends
