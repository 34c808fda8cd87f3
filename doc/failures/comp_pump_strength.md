# Compensation pump weaker than its replica return

**What failed.** In the first cut of the replica-set compensation (study/comp/comp_stage.sp, 8 um stage), Vc
ended 50 to 200 mV below the Vc study's best value at every corner and power. From a 0.25 V preset the
gates fell at typical and fast_hot and did not move at slow_cold, and from 0.50 V they decayed at 17 to
26 mV/us (`make comp_study`, commit cf29143, doc/comp_study.md).

**Cause.** The replica conducts with its full Vc as source-gate voltage, about 5 nA at 0.45 V (slow_cold)
to 20 nA at 0.225 V (fast_hot) for 0.15 um. The pump's transfer devices conduct with only their forward
drop, since the last one is diode-connected and the first one's gate sits on x2, which moves in phase with
x1 and near its level while nothing is pumped. The clamps' gates sit on the hold node, so they carry the
full Vc in their own reverse half and leak back as much as they pass. With the replicas removed the gates
held their presets within 1 mV over 2 us, so the pump gives well under 0.1 nA. Devices 13 times wider
changed nothing.

**Fix.** Open. Every pump device must see at least Vc of gate drive in the half cycle in which it conducts,
or the replica must carry far less than the pump at the same Vc. An ideal 10 nA pump in place of the ladder
(study/comp/ideal_pump.sp) gives 0.33 V at typical and 0.46 V at slow_cold, inside the windows, and
0.165 to 0.176 V at fast_hot, 50 to 60 mV low, so the replica half of the design stands.
