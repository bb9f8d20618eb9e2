Level shifter testbench
.options method=gear reltol=1e-4
.param vmid_ratio = 0.5

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* mid-rail bias with 100k source impedance
* The divider hangs on its own copy of VDD so that the VDD current is the shifter's alone.
VBIAS bias 0 {vdd}
RTOP bias vmid {100k / vmid_ratio}
RBOTTOM vmid 0 {100k / (1 - vmid_ratio)}

* input from a logic buffer on VDDD
* Each edge is 1 ns and each state lasts one 100 ns clock, except the last two, which
* are held for 2 us so that the latch nodes settle before the idle current is read.
VSTIM stim 0 PWL(0 0 20n 0 21n {vddd} 120n {vddd} 121n 0 220n 0 221n {vddd} 320n {vddd} 321n 0
+ 420n 0 421n {vddd} 2420n {vddd} 2421n 0)
XBUF in stim vddd 0 sg13g2_buf_1

* shifter with switch gate loads
XDUT in out outb vdd vddd vmid 0 level_shifter
CLOAD out 0 30f
CLOADB outb 0 30f

.control
tran 0.2n 4420n
let rail = vecmax(v(vdd))
let logic = vecmax(v(vddd))
let in_half = logic / 2
let out_half = rail / 2
let out_low = 0.1 * rail
let out_high = 0.9 * rail
define larger(a, b) 0.5 * (a + b + abs(a - b))

* check levels at the end of each state
let switch_ok = 1
let levels = 0
foreach t 19n 119n 219n 319n 419n 2419n 4419n
  let in_at = -100
  let out_at = -100
  let outb_at = -100
  meas tran in_at find v(in) at=$t
  meas tran out_at find v(out) at=$t
  meas tran outb_at find v(outb) at=$t
  if in_at > logic / 2
    if out_at < out_high or outb_at > out_low
      let switch_ok = 0
    end
  else
    if out_at > out_low or outb_at < out_high
      let switch_ok = 0
    end
  end
  if in_at > -100 and out_at > -100 and outb_at > -100
    let levels = levels + 1
  end
end

* time each edge from the buffered input
let delay = 0
let edge = 0
let timed = 0
foreach n 1 2 3
  let in_up = -1
  let in_down = -1
  let out_up = -1
  let out_down = -1
  let outb_up = -1
  let outb_down = -1
  meas tran in_up when v(in)=$&in_half rise=$n
  meas tran in_down when v(in)=$&in_half fall=$n
  meas tran out_up when v(out)=$&out_half rise=$n
  meas tran out_down when v(out)=$&out_half fall=$n
  meas tran outb_up when v(outb)=$&out_half rise=$n
  meas tran outb_down when v(outb)=$&out_half fall=$n
  let delay = larger(delay, larger(out_up - in_up, outb_down - in_up))
  let delay = larger(delay, larger(out_down - in_down, outb_up - in_down))
  if in_up > 0 and in_down > 0 and out_up > in_up and outb_down > in_up and out_down > in_down and outb_up > in_down
    let timed = timed + 1
  end
  let rise_lo = -1
  let rise_hi = -1
  let fall_hi = -1
  let fall_lo = -1
  meas tran rise_lo when v(out)=$&out_low rise=$n
  meas tran rise_hi when v(out)=$&out_high rise=$n
  meas tran fall_hi when v(out)=$&out_high fall=$n
  meas tran fall_lo when v(out)=$&out_low fall=$n
  let edge = larger(edge, larger(rise_hi - rise_lo, fall_lo - fall_hi))
  if rise_lo > 0 and rise_hi > rise_lo and fall_hi > 0 and fall_lo > fall_hi
    let timed = timed + 1
  end
  let rise_lo = -1
  let rise_hi = -1
  let fall_hi = -1
  let fall_lo = -1
  meas tran rise_lo when v(outb)=$&out_low rise=$n
  meas tran rise_hi when v(outb)=$&out_high rise=$n
  meas tran fall_hi when v(outb)=$&out_high fall=$n
  meas tran fall_lo when v(outb)=$&out_low fall=$n
  let edge = larger(edge, larger(rise_hi - rise_lo, fall_lo - fall_hi))
  if rise_lo > 0 and rise_hi > rise_lo and fall_hi > 0 and fall_lo > fall_hi
    let timed = timed + 1
  end
end

* find the worst terminal pair of every HV device
* Junctions to the body are left out because OUT and OUTB hold VDD against the substrate by design.
define stress(d, g, s, b) vecmax(larger(larger(abs(g - s), abs(g - d)), larger(abs(d - s), abs(g - b))))
let vmax = 0
let vmax = larger(vmax, stress(v(xdut.inb), v(in), v(vddd), v(vddd)))
let vmax = larger(vmax, stress(v(xdut.inb), v(in), 0, 0))
let vmax = larger(vmax, stress(v(xdut.inbb), v(xdut.inb), v(vddd), v(vddd)))
let vmax = larger(vmax, stress(v(xdut.inbb), v(xdut.inb), 0, 0))
let vmax = larger(vmax, stress(v(outb), v(vmid), v(xdut.inb), 0))
let vmax = larger(vmax, stress(v(out), v(vmid), v(xdut.inbb), 0))
let vmax = larger(vmax, stress(v(outb), v(vddd), v(xdut.latchl), v(xdut.latchl)))
let vmax = larger(vmax, stress(v(out), v(vddd), v(xdut.latchr), v(xdut.latchr)))
let vmax = larger(vmax, stress(v(xdut.latchl), v(xdut.latchr), v(vdd), v(vdd)))
let vmax = larger(vmax, stress(v(xdut.latchr), v(xdut.latchl), v(vdd), v(vdd)))
let vmax = larger(vmax, stress(v(xdut.latchl), v(outb), v(vddd), v(xdut.latchl)))
let vmax = larger(vmax, stress(v(xdut.latchr), v(out), v(vddd), v(xdut.latchr)))

* average the VDD current late in each static state
let idle_high = -1
let idle_low = -1
meas tran idle_high avg i(vdd) from=2320n to=2419n
meas tran idle_low avg i(vdd) from=4320n to=4419n

* report
if levels = 7
  print switch_ok
end
if timed = 9
  let delay_ns = delay * 1e9
  let edge_ns = edge * 1e9
  print delay_ns edge_ns
end
let vmax_v = vmax
print vmax_v
if idle_high > -1 and idle_low > -1
  let idle_na = larger(abs(idle_high), abs(idle_low)) * 1e9
  print idle_na
end
.endc
.end
