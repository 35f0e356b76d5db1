sequencer self-check, wake_seq and its scoreboard in verilator around the channel model, 20 uA on
.param vdd=1.8
.include $ROOT/benches/fixture_channel.spice

* reset, request, hold count, finish, reference current and stop_time, written for each run
.include stimulus.spice

* 8 MHz clock with its first rising edge at 0 and 2 ns edges, through 1 kohm
vclock CLOCK_SOURCE 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
rclock CLOCK_SOURCE CLOCK 1k
cclock CLOCK 0 10f

* sequencer and scoreboard in verilator, pins through bridges with 2 ns edges
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
.model bench d_cosim simulation="$ROOT/build/wake_seq_bench.so"
abits_in [CLOCK RESET_N EN_REQ COUNT3 COUNT2 COUNT1 COUNT0 FINISH]
+ [dclock dreset drequest dcount3 dcount2 dcount1 dcount0 dfinish] to_logic
abench [dfinish dcount3 dcount2 dcount1 dcount0 drequest dreset dclock] [dready ddrive dhold den] bench
abits_out [den dhold ddrive dready] [EN_BRIDGE HOLD_BRIDGE DRIVE_BRIDGE READY_BRIDGE] to_analog
ren EN_BRIDGE EN 1k
rhold HOLD_BRIDGE HOLD 1k
rdrive DRIVE_BRIDGE DRIVE 1k
rready READY_BRIDGE READY 1k
cready READY 0 10f

* the channel's verilog-a model at its default, typical parameters
.model channel wake_tia
ndut IN VCM OUT IREF EN HOLD DRIVE VDD 0 channel
ipd VCM PDA dc 20u

.tran 2n {stop_time} 0 2n
.save v(CLOCK) v(RESET_N) v(EN_REQ) v(EN) v(HOLD) v(DRIVE) v(READY) v(OUT) v(VCM) v(BOARD)
.control
set num_threads=1
pre_osdi $ROOT/build/model/wake_tia.osdi
run
wrdata seq_bench.txt v(CLOCK) v(RESET_N) v(EN_REQ) v(EN) v(HOLD) v(DRIVE) v(READY) v(OUT) v(VCM) v(BOARD)
.endc
.end
