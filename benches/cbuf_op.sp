cbuf operating point at 0, 0.5 and 25 uA with rail and saturation margins
.include $ROOT/spice/cbuf.spice

* supplies and mid-rail
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* bias stand-ins
inb vdd nb 2.5u
xdnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
inc vdd nc 2.5u
xdnc nc nc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipb pb 0 2.5u
xdpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ipc pc 0 2.5u
xdpc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* photodiode
iph vcm anode dc 0
cpd vcm anode 10p
rsh vcm anode 50meg
rpd anode y 50

* gain resistor and x load
xrg x vcm 0 sky130_fd_pr__res_high_po_0p35 l=19.1
cx x 0 1p

xbuf vdd 0 y x vcm rgo rgi nb nc pb pc vdd cbuf
vloop rgo rgi 0

.control
set num_threads=1
let worst_rail = 10
let worst_sat = 10

* nodes that carry a gate or a drain
set nodes = ( y x rgi xbuf.tail xbuf.drain3 xbuf.gate3 xbuf.copy3 xbuf.gate4 xbuf.drain4 xbuf.replica xbuf.input6 xbuf.gate6 xbuf.stack1 xbuf.stack2 )
* every device below must stay saturated
set nfets = ( xm1 xm2 xmtail xm3 xm4c xm4_1 xm4_2 xm4_3 xm4_4 xm8a xmi3a xmn3 xmn3f xmq1 xmq2 xm5 xm4r xm4rc xm8 xmi3 )
set pfets = ( xmload xmp3a xmp3b xmp3c_1 xmp3c_2 xmpq xm6 xm7_1 xm7_2 xm7_3 xm7_4 )

foreach case 0 0.5u 25u
  alter iph dc = $case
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
    set vds = @m.xbuf.{$dev}.msky130_fd_pr__nfet_01v8[vds]
    set vdsat = @m.xbuf.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    let m = abs($vds) - abs($vdsat)
    if m < sat
      let sat = m
    end
  end
  foreach dev $pfets
    set vds = @m.xbuf.{$dev}.msky130_fd_pr__pfet_01v8[vds]
    set vdsat = @m.xbuf.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
    let m = abs($vds) - abs($vdsat)
    if m < sat
      let sat = m
    end
  end
  let yoff = v(y) - v(vcm)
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
