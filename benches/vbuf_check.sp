vbuf swing check, x driven rail to rail through 1 kohm with the z load
.include $ROOT/spice/vbuf.spice

* supply and bias stand-ins
vsupply vdd 0 {vdd}
inb vdd nb 2.5u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
inc vdd nc 2.5u
xnc nc nc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipb pb 0 2.5u
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ipc pc 0 2.5u
xpc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ladder taps and drive enable
vhigh vhigh 0 {0.67*vdd}
vlow vlow 0 {0.31*vdd}
vdrive drive 0 {vdd}
vdriveb driveb 0 0

* source and load
vin in 0 {vdd/2}
rsource in x 1k
vmid mid 0 {vdd/2}
rload z mid 10k
cload z 0 10p
cwiring z 0 1p

xbuffer vdd 0 x z z vhigh vlow drive driveb nb nc pb pc vbuf

.control
set num_threads=1
op
let supply = v(vdd)
let step = 0.002
dc vin 0 $&supply $&step

let supply = v(vdd)[0]
let vx = v(x)
let vz = v(z)
let alpha = deriv(vz)/deriv(vx)
let count = length(vx)

* start at the sample nearest mid-rail
let start = floor((count - 1)/2 + 0.5)
if alpha[start] < 0.95
  echo "alpha below 0.95 at mid-rail"
  let low = supply
  let high = 0
else
  let index = start
  let lowest = start
  let guard = 0
  while guard < count
    let index = index - 1
    if index < 1
      break
    end
    if alpha[index] < 0.95
      break
    end
    let lowest = index
    let guard = guard + 1
  end
  let index = start
  let highest = start
  let guard = 0
  while guard < count
    let index = index + 1
    if index > count - 2
      break
    end
    if alpha[index] < 0.95
      break
    end
    let highest = index
    let guard = guard + 1
  end
  let low = vz[lowest]
  let high = vz[highest]
end

let high_headroom = supply - high
echo "low_v = $&low"
echo "high_headroom_v = $&high_headroom"
.endc
.end
