* dac_core, extracted by Magic
.subckt dac_core iref_dac ik out1 out2 vss
.ends
