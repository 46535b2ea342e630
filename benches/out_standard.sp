* bp_pad_out_standard edges, drive at 3 mA, hi-Z leakage and power sequencing

xdut c2p c2p_en pad vddio vdd vss bp_pad_out_standard
vvss vss 0 0

* supplies, constant except in the power-up runs
vvdd vdd 0 pwl(0 {vdd*vdd_first} {vdd_up} {vdd*vdd_first} {vdd_up+ramp} {vdd*vdd_top} {vdd_down} {vdd*vdd_top} {vdd_down+ramp} {vdd*vdd_last})
vvddio vddio 0 pwl(0 {vddio*io_first} {io_wait} {vddio*io_first} {io_wait+ramp} {vddio})

* core inputs: the output falls at 30 ns, rises at 130 ns and falls again at 230 ns
vc2p c2p 0 pwl(0 {vdd*c2p_on} 30n {vdd*c2p_on} 30.1n 0 130n 0 130.1n {vdd*c2p_on} 230n {vdd*c2p_on} 230.1n 0)
vc2p_en c2p_en 0 {vdd*en_on}

* pad load; vpad sees the pad pin's own current and not that of cload
vpad load pad 0
cload load vss {cload}
* 3 mA out of the pad while it is high at the start, and into it once it is low again. The load
* current starts at 0 because the operating point converged badly with it.
iload vss load pwl(0 0 1n 0 4n {-3m*drive_on} 16n {-3m*drive_on} 18n 0 272n 0 276n {3m*drive_on})
* holds the pad at a share of vddio: open in the switching run, stiff for hi-Z, 10 kOhm at power-up
rhold load hold {rhold}
bhold hold vss v=v(vddio)*v(share)
vshare share 0 pwl(0 {share_first} 60n {share_first} 65n {share_last})

* The power-up runs start the shifters' latch nodes through 100 Ohm and let go between 1 and 2 ns.
* We force them this way because an .ic on these nodes stalls the operating point of the switching
* run for seconds.
bforce_px 0 xdut.xls_p.x i=v(force)*10m*({px_start}-v(xdut.xls_p.x))
bforce_pxn 0 xdut.xls_p.x_n i=v(force)*10m*({pxn_start}-v(xdut.xls_p.x_n))
bforce_nx 0 xdut.xls_n.x i=v(force)*10m*({nx_start}-v(xdut.xls_n.x))
bforce_nxn 0 xdut.xls_n.x_n i=v(force)*10m*({nxn_start}-v(xdut.xls_n.x_n))
vforce force 0 pwl(0 {force_on} 1n {force_on} 2n 0)

* Step control of the glitch runs, on a node of its own that nothing in the pad sees. On the 1 ms
* ramp ngspice took the detector's trip in single steps of up to 200 ns, and in such a step the
* shifters' latches, whose inputs are weak at that vdd, came out of the solve flipped in about one
* run in ten, at other points for each change of solver options. At a 0.14 ns step through the
* trip the same run shows no flip (doc/reports/glitch_step.txt). A sine on 1 nF makes the step
* control follow it: about 0.5 ns while det lies between 0.5 and 99.5 % of vddio, about 17 ns
* while only det_n does, and 0 V, at no cost, elsewhere.
bstep step_osc 0 v={osc_on}*(((v(xdut.det) > 0.005*v(vddio))*(v(xdut.det) < 0.995*v(vddio)) > 0) ? sin(1e9*time) : (((v(xdut.det_n) > 0.005*v(vddio))*(v(xdut.det_n) < 0.995*v(vddio)) > 0) ? sin(3.1416e7*time) : 0))
cstep step_osc 0 1n
* keeps the node defined in decks that leave bstep out, such as the kit comparison
rstep step_osc 0 1meg

* Gear integration, because the trapezoidal rule rings in the pad current after every step of the
* hold source: the hi-Z figure read 0.26 uA at typ_1p20V_3p30V_25C without it, against 0.5 nA.
* Without KLU, which made each 1 ms power-up run take minutes on the extracted pad. noopiter, because
* without it the operating point with the pad driven high failed at five corners (ss_1p08V_1p60V_m40C
* among them). No rshunt or raised gmin: their picoamperes outweigh the vdd detector's own leakage
* and set its state.
.option method=gear noopiter
.param ramp=10u vdd_up=5u settle=2u vdd_down={vdd_up+ramp+settle}
.param vdd_first=1 vdd_top=1 vdd_last=1 io_first=1 io_wait=0
.param c2p_on=1 en_on=1 drive_on=1
.param rhold=1e12 share_first=0 share_last=0
.param force_on=0 px_start=0 pxn_start=0 nx_start=0 nxn_start=0
.param osc_on=0

.control
* the raw files keep the circuit's nets and leave out the models' inner nodes
save nointernals

* switching run
* A 0.2 ns step limit moves each timed figure by 13 ps or less against a 20 ps limit.
tran 10p 294n 0 200p
* An aborted run ends the deck, since the runs after it would only cost time.
let reached = time[length(time)-1]
if reached lt 293n
  echo "the run stopped at $&reached s"
  quit 1
end
write functional.raw

let io = v(vddio)[0]
let core = v(vdd)[0]
let io_half = io/2
let io_low = 0.1*io
let io_high = 0.9*io
let core_half = core/2
set io_volts = "$&io"

* An edge that does not come prints an error line for its measure, and the figures below use that
* measure's name, so signoff voids the whole run rather than reading a stale value.
meas tran c2p_fall_t when v(c2p)=$&core_half fall=1 from=25n to=125n
meas tran pg_rise_t when v(xdut.pg)=$&io_half rise=1 from=25n to=125n
meas tran ng_rise_t when v(xdut.ng)=$&io_half rise=1 from=25n to=125n
meas tran pad_fall_t when v(pad)=$&io_half fall=1 from=25n to=125n
meas tran pad_fall_high_t when v(pad)=$&io_high fall=1 from=25n to=125n
meas tran pad_fall_low_t when v(pad)=$&io_low fall=1 from=25n to=125n

meas tran c2p_rise_t when v(c2p)=$&core_half rise=1 from=125n to=225n
meas tran ng_fall_t when v(xdut.ng)=$&io_half fall=1 from=125n to=225n
meas tran pg_fall_t when v(xdut.pg)=$&io_half fall=1 from=125n to=225n
meas tran pad_rise_t when v(pad)=$&io_half rise=1 from=125n to=225n
meas tran pad_rise_low_t when v(pad)=$&io_low rise=1 from=125n to=225n
meas tran pad_rise_high_t when v(pad)=$&io_high rise=1 from=125n to=225n

meas tran vddio_avg_a avg i(vvddio) from=28n to=228n
meas tran voh_v find v(pad) at=16n
meas tran vol_v find v(pad) at=292n

let tnov_f_ns = 1e9*(ng_rise_t-pg_rise_t)
let tnov_r_ns = 1e9*(pg_fall_t-ng_fall_t)
let tplh_ns = 1e9*(pad_rise_t-c2p_rise_t)
let tphl_ns = 1e9*(pad_fall_t-c2p_fall_t)
let tr_ns = 1e9*(pad_rise_high_t-pad_rise_low_t)
let tf_ns = 1e9*(pad_fall_low_t-pad_fall_high_t)
let td_nmos_ns = 1e9*(pad_fall_t-ng_rise_t)
let td_pmos_ns = 1e9*(pad_rise_t-pg_fall_t)
let idd_5mhz_ma = -1e3*vddio_avg_a
let vol_3ma_v = vol_v
let voh_drop_3ma_v = io-voh_v
print tnov_r_ns
print tnov_f_ns
print tplh_ns
print tphl_ns
print tr_ns
print tf_ns
print td_nmos_ns
print td_pmos_ns
print idd_5mhz_ma
print vol_3ma_v
print voh_drop_3ma_v
destroy all

* hi-Z run: pad held at vss, then at vddio from 65 ns, while c2p toggles
alterparam en_on=0
alterparam drive_on=0
alterparam rhold=1
alterparam share_last=1
reset
save nointernals
tran 10p 140n 0 1n
let reached = time[length(time)-1]
if reached lt 139n
  echo "the run stopped at $&reached s"
  quit 1
end
write hiz.raw
let pad_amps = abs(i(vpad))
meas tran hiz_low_a max pad_amps from=5n to=58n
meas tran hiz_high_a max pad_amps from=80n to=140n
let hiz_leak_ua = 1e6*((hiz_low_a gt hiz_high_a)*hiz_low_a+(hiz_low_a le hiz_high_a)*hiz_high_a)
print hiz_leak_ua
destroy all

* Power-up runs, pad tied through 10 kOhm to vddio/2 and c2p_en low. A latch is set with x high and
* x_n low, which asks for its output transistor, and reset the other way round. One run of each kind
* sets the P shifter's latch and resets the N shifter's, the other run the reverse, so that each
* latch starts from both states and each pulls the pad its own way.
alterparam c2p_on=0
alterparam en_on=0
alterparam drive_on=0
alterparam rhold=10k
alterparam share_first=0.5
alterparam share_last=0.5
alterparam force_on=1
let start = 5u
let rest = 2u
alterparam vdd_up=$&start
alterparam settle=$&rest
alterparam vdd_first=0
alterparam vdd_last=0

* leak runs
* vddio ramps from 0 V with vdd at 0 V. No latch state exists yet at 0 V, so each state is a bias at
* t = 0 of 0.4 V on the node that will be high and 0 V on the other.
set worst_leak = -1
foreach ramp 10u 1m
  alterparam ramp=$ramp
  foreach p_set 0 1
    let n_set = 1-$p_set
    alterparam io_first=0
    alterparam vdd_top=0
    let bias = 0.4
    let px = bias*$p_set
    let pxn = bias*(1-$p_set)
    let nx = bias*$&n_set
    let nxn = bias*(1-$&n_set)
    alterparam px_start=$&px
    alterparam pxn_start=$&pxn
    alterparam nx_start=$&nx
    alterparam nxn_start=$&nxn
    reset
    save nointernals
    * The step limit is 1 ns on the 10 us ramp. Since the latches are let go at 2 ns, a 2 ns step
    * read the largest pad current 15 % low against a 0.1 ns step at sf_1p08V_3p60V_m40C in a run
    * of scripts/leak_step.py. The 1 ms ramp keeps 1 us, because its currents stay two decades
    * below those of the 10 us ramp.
    let stop = 1.1*$ramp
    let step = ($ramp lt 100u)*$ramp/10000+($ramp ge 100u)*$ramp/1000
    tran $&step $&stop 0 $&step
    let reached = time[length(time)-1]
    if reached lt 0.999*stop
      echo "the run stopped at $&reached s"
      quit 1
    end
    write leak_{$ramp}_p{$p_set}_n{$&n_set}.raw
    let pad_amps = abs(i(vpad))
    meas tran leak_a max pad_amps from=0 to=$&stop
    let leak_ua = 1e6*leak_a
    if leak_ua gt $worst_leak
      set worst_leak = "$&leak_ua"
    end
    destroy all
  end
end
let powerup_leak_ua = $worst_leak
print powerup_leak_ua

* glitch runs
* vddio is up from t = 0 and the latch nodes start near the rails. The reset flips a set latch as
* soon as it is let go, so these runs keep and judge only what follows the start of the vdd ramp at
* vdd_up. They alone switch the step control on.
alterparam osc_on=1
set worst_glitch = -1
foreach ramp 10u 1m
  alterparam ramp=$ramp
  foreach p_set 0 1
    let n_set = 1-$p_set
    alterparam io_first=1
    alterparam vdd_top=1
    let px = $io_volts*$p_set
    let pxn = $io_volts*(1-$p_set)
    let nx = $io_volts*$&n_set
    let nxn = $io_volts*(1-$&n_set)
    alterparam px_start=$&px
    alterparam pxn_start=$&pxn
    alterparam nx_start=$&nx
    alterparam nxn_start=$&nxn
    reset
    save nointernals
    let stop = start+2*$ramp+2*rest
    * A ramp/50 step let the shifters flip inside one step when det let go at the fast -40 C corner
    * and read as a 50 % glitch that a 0.5 ns step does not show, and at ramp/1000 the 1 ms run
    * stopped with "timestep too small" at sf_1p08V_3p60V_m40C as det let go. At ramp/5000 the
    * 1 ms run still needs the step control above.
    let step = $ramp/5000
    tran $&step $&stop $&start $&step
    let reached = time[length(time)-1]
    if reached lt 0.999*stop
      echo "the run stopped at $&reached s"
      quit 1
    end
    write glitch_{$ramp}_p{$p_set}_n{$&n_set}.raw
    let pad_offset = abs(v(pad)-v(vddio)/2)
    meas tran glitch_v max pad_offset from=$&start to=$&stop
    let glitch_pct = 100*glitch_v/$io_volts
    if glitch_pct gt $worst_glitch
      set worst_glitch = "$&glitch_pct"
    end
    destroy all
  end
end
let powerup_glitch_pct = $worst_glitch
print powerup_glitch_pct
alterparam osc_on=0

* gate runs
* vddio rises in 100 ns with vdd at 0 V, from the leak runs' latch starts. The ramp waits at 0 V
* until the latch force has let go at 2 ns, because a force that is still on halfway up the ramp
* holds a set latch against the reset and reads as overdrive.
alterparam c2p_on=0
alterparam en_on=0
alterparam drive_on=0
alterparam rhold=10k
alterparam share_first=0.5
alterparam share_last=0.5
alterparam force_on=1
alterparam io_first=0
alterparam vdd_first=0
alterparam vdd_top=0
alterparam vdd_last=0
alterparam ramp=100n
alterparam io_wait=2n
set worst_gate = -1
foreach p_set 0 1
  let n_set = 1-$p_set
  let bias = 0.4
  let px = bias*$p_set
  let pxn = bias*(1-$p_set)
  let nx = bias*$&n_set
  let nxn = bias*(1-$&n_set)
  alterparam px_start=$&px
  alterparam pxn_start=$&pxn
  alterparam nx_start=$&nx
  alterparam nxn_start=$&nxn
  reset
  save nointernals
  tran 0.1n 300n 0 0.1n
  let reached = time[length(time)-1]
  if reached lt 299n
    echo "the run stopped at $&reached s"
    quit 1
  end
  * Both latches end reset, x_n at vddio and x at vss. If they do not, the netlist lacks these nets
  * and bforce has made floating nodes of its own, so no power-up run started from a latch state.
  let last = length(time)-1
  let top = v(vddio)[last]
  let p_reset = v(xdut.xls_p.x_n)[last]-v(xdut.xls_p.x)[last]
  let n_reset = v(xdut.xls_n.x_n)[last]-v(xdut.xls_n.x)[last]
  if p_reset lt top/2
    echo "the P shifter's latch is not reset at the end: $&p_reset V"
    quit 1
  end
  if n_reset lt top/2
    echo "the N shifter's latch is not reset at the end: $&n_reset V"
    quit 1
  end
  write gate_100n_p{$p_set}_n{$&n_set}.raw
  wrdata gate_100n_p{$p_set}_n{$&n_set}.txt v(xdut.ng) v(xdut.pg) v(vddio)
  let pg_drive = v(vddio)-v(xdut.pg)
  meas tran ng_over_v max v(xdut.ng) from=0 to=300n
  meas tran pg_over_v max pg_drive from=0 to=300n
  let gate_v = (ng_over_v gt pg_over_v)*ng_over_v+(ng_over_v le pg_over_v)*pg_over_v
  if gate_v gt $worst_gate
    set worst_gate = "$&gate_v"
  end
  destroy all
end
let powerup_gate_v = $worst_gate
print powerup_gate_v

* rest runs
* An operating point for each state of c2p and c2p_en with vdd up. We take operating points because
* a held transient still carries the tail of the load and gate charging at these picoamp levels.
* A hi-Z pad is held at vss and then at vddio through 1 Ohm. bhold is referred to vss and only
* senses vddio, so vvddio feeds the pad's own devices and nothing else.
alterparam ramp=10u
alterparam io_wait=0
alterparam io_first=1
alterparam vdd_first=1
alterparam force_on=0
set worst_rest = -1
foreach en 0 1
  alterparam en_on=$en
  if $en eq 1
    alterparam rhold=1e12
    set holds = ( 0 )
  else
    alterparam rhold=1
    set holds = ( 0 1 )
  end
  foreach c2p 0 1
    alterparam c2p_on=$c2p
    foreach share $holds
      alterparam share_first=$share
      reset
      op
      let rest_ua = 1e6*abs(i(vvddio))
      echo "rest c2p=$c2p c2p_en=$en hold=$share: $&rest_ua uA"
      if rest_ua gt $worst_rest
        set worst_rest = "$&rest_ua"
      end
      destroy all
    end
  end
end
let rest_idd_ua = $worst_rest
print rest_idd_ua
quit
.endc

.end
