loop gain of the rail-to-rail follower, tian probe between Z and ZS, ten operating points
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 LOOP LOOP PULL PULL ZS VCM X VDD VDD VDD SOURCE_MIRROR SOURCE_MIRROR COPY_MIRROR COPY_MIRROR tia_open
ipd VCM PDA dc 0
* bench current from VCM into X sets the operating point
* It returns to VCM through the gain resistor, as the photocurrent does, so the mid-rail driver carries
* no net current. Drawn from ground instead, it loaded the driver with up to 40 uA at VDD - 0.2 V, where
* the driver and the current buffer then rang near 13 MHz, a state the channel never reaches.
ix VCM X dc 0

vprobe ZS OUT dc 0 ac 0
iprobe 0 ZS dc 0 ac 0

.control
set num_threads=1
op
let level_vcm = v(VCM)
let below_low = v(xdut.VLOW) - 0.05
let above_low = v(xdut.VLOW) + 0.05
let below_high = v(xdut.VHIGH) - 0.05
let above_high = v(xdut.VHIGH) + 0.05
let level_top = v(VDD) - 0.2
let centre_low = v(xdut.VLOW)
let centre_high = v(xdut.VHIGH)
* either side of each handover, then the middle of each fade; -1 marks full scale, set by 25 uA of photocurrent
set targets = ( 0.2 $&below_low $&above_low $&level_vcm $&below_high $&above_high -1 $&level_top $&centre_low $&centre_high )

set point = 0
foreach target $targets
  alter ix dc = 0
  alter ipd dc = 0
  if $target < 0
    alter ipd dc = 25u
  else
    * three newton steps on the x current against the 20 kohm gain resistor
    set drive = 0
    repeat 3
      op
      let next = $drive + ($target - v(X)) / 20e3
      set drive = $&next
      alter ix dc = $drive
    end
  end
  op
  echo "operating_point_$point = $&v(X)"
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 100 10g
  wrdata follower_loop_voltage_{$point}.txt v(ZS) i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 100 10g
  wrdata follower_loop_current_{$point}.txt v(ZS) i(vprobe)
  let next_point = $point + 1
  set point = $&next_point
end
.endc
.end
