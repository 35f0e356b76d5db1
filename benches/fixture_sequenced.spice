* 8 MHz clock with its first rising edge at 0 and 2 ns edges, through 1 kohm
vclock CLOCK_SOURCE 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
rclock CLOCK_SOURCE CLOCK 1k
cclock CLOCK 0 10f

* reset for the first 0.2 us, then the enable request at treq
vreset RESET_SOURCE 0 pwl(0 0 200n 0 202n {vdd})
rreset RESET_SOURCE RESET_N 1k
creset RESET_N 0 10f
vrequest REQUEST_SOURCE 0 pwl(0 0 {treq} 0 {treq+2n} {vdd} {tsleep} {vdd} {tsleep+2n} 0)
rrequest REQUEST_SOURCE EN_REQ 1k
crequest EN_REQ 0 10f

* hold count pins, 8 unless a run sets hold_count
.param hold_count=8
vcount3 COUNT3 0 {vdd*floor(hold_count/8)}
vcount2 COUNT2 0 {vdd*(floor(hold_count/4)-2*floor(hold_count/8))}
vcount1 COUNT1 0 {vdd*(floor(hold_count/2)-2*floor(hold_count/4))}
vcount0 COUNT0 0 {vdd*(hold_count-2*floor(hold_count/2))}

* reference current follows the request
iref VDD IREF pwl(0 0 {treq} 0 {treq+2n} 10u {tsleep} 10u {tsleep+2n} 0)

* sequencer in icarus, pins through bridges with 2 ns edges at the corner's vdd
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_seq.vvp"]
abits_in [CLOCK RESET_N EN_REQ COUNT3 COUNT2 COUNT1 COUNT0] [dclock dreset drequest dcount3 dcount2 dcount1 dcount0] to_logic
aseq [dcount3 dcount2 dcount1 dcount0 drequest dreset dclock] [dready ddrive dhold den] sequencer
abits_out [den dhold ddrive dready] [EN_BRIDGE HOLD_BRIDGE DRIVE_BRIDGE READY_BRIDGE] to_analog
ren EN_BRIDGE EN 1k
rhold HOLD_BRIDGE HOLD 1k
rdrive DRIVE_BRIDGE DRIVE 1k
rready READY_BRIDGE READY 1k
cready READY 0 10f
