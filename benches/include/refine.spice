* Bench time-step refiner
* The comparator turns CMP over within one accepted time step, and the co-simulated sequencer takes the
* edge at that step's end, so PW edges fell on the step grid (doc/design_notes.md). While a ramp runs and
* an output-stage node of the comparator is between 15% and 90% of VDD, a gated digital ring oscillator
* posts a breakpoint every 10 ns. Nothing here loads the circuit: the B source only reads node voltages.
.subckt refine O OB UP DN
BNEAR near 0 V = ((v(UP) > {vdd/2} || v(DN) > {vdd/2}) && ((v(O) > {0.15*vdd} && v(O) < {0.9*vdd})
+ || (v(OB) > {0.15*vdd} && v(OB) < {0.9*vdd}))) ? {vdd} : 0
ANEAR [near] [dnear] refine_adc
.model refine_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
ATICK [dnear dtick] dtick refine_nand
.model refine_nand d_nand rise_delay=10n fall_delay=10n
* Zero swing: each tick only posts a breakpoint.
ABKPT [dtick] [bkpt] refine_dac
.model refine_dac dac_bridge out_low=0 out_high=0 out_undef=0
RBKPT bkpt 0 1meg
.ends refine
