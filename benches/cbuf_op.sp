current buffer operating point in the channel at 0, 0.5 and 25 uA, with rail and saturation margins
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 LOOP LOOP PULL PULL OUT VCM X VDD VDD VDD tia_open
ipd VCM PDA dc 0

.control
set num_threads=1
let worst_rail = 10
let worst_sat = 10

* nodes that carry a gate or a drain
set nodes = ( in x loop xdut.xcore.xcurrent.tail xdut.xcore.xcurrent.drain3 xdut.xcore.xcurrent.gate3 xdut.xcore.xcurrent.copy3 pull xdut.xcore.xcurrent.drain4 xdut.xcore.xcurrent.replica xdut.xcore.xcurrent.input6 xdut.xcore.xcurrent.gate6 xdut.xcore.xcurrent.stack1 xdut.xcore.xcurrent.stack2 )
* every device below must stay saturated
set nfets = ( xm1 xm2 xmtail xm3 xm4c xm4_1 xm4_2 xm4_3 xm4_4 xm8a xmi3a xmn3 xmn3f xmq1 xmq2 xm5 xm4r_1 xm4r_2 xm4rc xm8 xmi3 )
set pfets = ( xmload xmp3a xmp3b xmp3c_1 xmp3c_2 xmpq xm6_1 xm6_2 xm7_1 xm7_2 xm7_3 xm7_4 )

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
  let sat = 10
  foreach dev $nfets
    set vds = @m.xdut.xcore.xcurrent.{$dev}.msky130_fd_pr__nfet_01v8[vds]
    set vdsat = @m.xdut.xcore.xcurrent.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    let m = abs($vds) - abs($vdsat)
    if m < sat
      let sat = m
    end
  end
  foreach dev $pfets
    set vds = @m.xdut.xcore.xcurrent.{$dev}.msky130_fd_pr__pfet_01v8[vds]
    set vdsat = @m.xdut.xcore.xcurrent.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
    let m = abs($vds) - abs($vdsat)
    if m < sat
      let sat = m
    end
  end
  let yoff = v(in) - v(vcm)
  let common_gate_ua = 1e6 * @m.xdut.xcore.xcurrent.xm3.msky130_fd_pr__nfet_01v8[id]
  let pull_down_ua = 1e6 * (@m.xdut.xcore.xcurrent.xm4_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xcurrent.xm4_2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xcurrent.xm4_3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xcurrent.xm4_4.msky130_fd_pr__nfet_01v8[id])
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
  echo "min_sat_margin_v_$label = $&sat"
  echo "y_offset_v_$label = $&yoff"
  echo "common_gate_ua_$label = $&common_gate_ua"
  echo "pull_down_ua_$label = $&pull_down_ua"
  if rail < worst_rail
    let worst_rail = rail
  end
  if sat < worst_sat
    let worst_sat = sat
  end
end

echo "min_rail_margin_v = $&worst_rail"
echo "min_sat_margin_v = $&worst_sat"
.endc
.end
