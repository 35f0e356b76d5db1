current buffer headroom in the channel: rail margins at 0, 0.5 and 25 uA, and the compliance of X 50 mV past full scale
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 LOOP LOOP PULL PULL OUT VCM X VDD VDD VDD SOURCE_MIRROR SOURCE_MIRROR COPY_MIRROR COPY_MIRROR tia_open
ipd VCM PDA dc 0
* current from VCM into X lifts X past full scale and returns through the gain resistor, so the
* mid-rail driver carries no net current
ix VCM X dc 0

.control
set num_threads=1
let worst_rail = 10

* port nodes only: the extracted core keeps no inner net under its schematic name
set nodes = ( in x loop pull )
foreach case 0 0.5u 25u
  alter ipd dc = $case
  op
  let rail = 10
  foreach node $nodes
    let v = v($node)
    if v < rail
      let rail = v
    end
    if v(vdd) - v < rail
      let rail = v(vdd) - v
    end
  end
  let yoff = v(in) - v(vcm)
  if $case eq 0
    set label = i0
  end
  if $case eq 0.5u
    set label = i0p5u
  end
  if $case eq 25u
    set label = i25u
  end
  echo "min_rail_margin_v_$label = $&rail"
  echo "y_offset_v_$label = $&yoff"
  if rail < worst_rail
    let worst_rail = rail
  end
end
echo "min_rail_margin_v = $&worst_rail"

* compliance: X's current at full scale, then with X lifted 50 mV by current injected into X
* The current of X is what leaves it through the gain resistor less what the bench injects. Values
* cross the operating points as variables, because each op starts a plot of its own.
let gain_current = @r.xdut.xgain.x0.rbody[i]
let inject = 0.05 * gain_current / (v(x) - v(vcm))
set x_full = "$&v(x)"
set full_current = "$&gain_current"
set inject = "$&inject"
alter ix dc = $inject
op
let inject = $inject * 0.05 / (v(x) - $x_full)
set inject = "$&inject"
alter ix dc = $inject
op
let lifted_current = @r.xdut.xgain.x0.rbody[i] - $inject
let lift_mv = 1e3 * (v(x) - $x_full)
let loss = 100 * ($full_current - lifted_current) / $full_current
let size = abs(loss)
echo "x_full_scale_v = $x_full"
echo "x_lift_mv = $&lift_mv"
echo "x_compliance_signed_pct = $&loss"
echo "x_compliance_pct = $&size"
.endc
.end
