v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MN6 and MN7 stand in for the error amplifier's diodes on IB1 and IB2. MN7's source is held at 0.45 V,
the amplifier's tail as the sizing code takes it; the tile's sits near 0.32 V at tt 27 C, which moves only
the IB2 copy's VDS. VMIB1 and VMIB2 measure the copies.
VPROBE and IPROBE are the A1 loop probe between A1OUT and PG, which the tile joins.
BTEMP reads back the temperature of each operating point.} -440 -300 0 0 0.3 0.3 {}
C {devices/vsource.sym} -400 0 0 0 {name=VVIN value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {bgr.sym} -150 0 0 0 {name=XDUT}
C {devices/lab_pin.sym} -250 -40 0 0 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -250 -20 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -50 -40 0 1 {name=l5 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -50 -20 0 1 {name=l6 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} -50 0 0 1 {name=l7 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} -50 20 0 1 {name=l8 sig_type=std_logic lab=a1out}
C {devices/lab_pin.sym} -50 40 0 1 {name=l9 sig_type=std_logic lab=pg}
C {devices/vsource.sym} 100 0 0 0 {name=VPROBE value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l10 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 100 30 0 0 {name=l11 sig_type=std_logic lab=a1out}
C {devices/isource.sym} 200 0 0 0 {name=IPROBE value="dc 0 ac 0"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 30 0 0 {name=l13 sig_type=std_logic lab=pg}
C {devices/ammeter.sym} 320 0 0 0 {name=VMIB1 savecurrent=false}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l14 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 sig_type=std_logic lab=nib1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 0 0 0 {name=MN6 model=nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l16 sig_type=std_logic lab=nib1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l17 sig_type=std_logic lab=nib1}
C {devices/lab_pin.sym} 460 30 0 1 {name=l18 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 460 0 0 1 {name=l19 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 580 0 0 0 {name=VMIB2 savecurrent=false}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l20 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 580 30 0 0 {name=l21 sig_type=std_logic lab=nib2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=MN7 model=nfet_g5v0d10v5 W=1 L=2 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l22 sig_type=std_logic lab=nib2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l23 sig_type=std_logic lab=nib2}
C {devices/lab_pin.sym} 720 30 0 1 {name=l24 sig_type=std_logic lab=eatail}
C {devices/lab_pin.sym} 720 0 0 1 {name=l25 sig_type=std_logic lab=0}
C {devices/vsource.sym} 840 0 0 0 {name=VEATAIL value="dc 0.45" savecurrent=false}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l26 sig_type=std_logic lab=eatail}
C {devices/lab_pin.sym} 840 30 0 0 {name=l27 sig_type=std_logic lab=0}
C {devices/bsource.sym} 960 0 0 0 {name=BTEMP VAR=V FUNC=temper m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l28 sig_type=std_logic lab=ntemp}
C {devices/lab_pin.sym} 960 30 0 0 {name=l29 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -440 120 0 0 {name=CONTROL only_toplevel=true value=".param vdd=3.3 tns=27
* NODESETS
* Every node starts near the tt solution for the temperature tns, from lines through the solutions
* at -40, 27 and 125 C. From farther away, an iterate of the res_xhigh_po body can overflow.
.param dt=\{tns-27\}
.param ns_vref=\{1.2236-1.93e-5*dt\} ns_topb=\{1.4780-3.279e-3*dt\} ns_e2=\{1.2743-3.970e-3*dt\}
.param ns_e3=\{0.7382-1.639e-3*dt\} ns_e4=\{0.7400-1.641e-3*dt\} ns_e5=\{0.6382-1.987e-3*dt\}
.param ns_tail=\{0.4761-1.617e-3*dt\} ns_nb=\{0.9173-7.28e-4*dt\} ns_ib2=\{1.7294+1.81e-4*dt\}
.param ns_vsg=\{1.4524-1.82e-4*dt\} ns_d1=\{1.4491-2.26e-4*dt\}
.nodeset v(vref)=\{ns_vref\} v(pg)=\{vdd-ns_vsg\} v(a1out)=\{vdd-ns_vsg\} v(ib1)=\{ns_nb\} v(nib1)=\{ns_nb\}
+ v(ib2)=\{ns_ib2\} v(nib2)=\{ns_ib2\} v(xdut.d1)=\{vdd-ns_d1\} v(xdut.tail)=\{ns_tail\} v(xdut.nb)=\{ns_nb\}
+ v(xdut.topa)=\{ns_topb\} v(xdut.topb)=\{ns_topb\} v(xdut.e2)=\{ns_e2\} v(xdut.e3)=\{ns_e3\} v(xdut.e4)=\{ns_e4\}
+ v(xdut.e5)=\{ns_e5\} v(xdut.x)=\{0.0033*vdd\}
+ v(xdut.r1_1)=\{ns_topb-(ns_topb-ns_e2)*1/8\} v(xdut.r1_2)=\{ns_topb-(ns_topb-ns_e2)*2/8\} v(xdut.r1_3)=\{ns_topb-(ns_topb-ns_e2)*3/8\}
+ v(xdut.r1_4)=\{ns_topb-(ns_topb-ns_e2)*4/8\} v(xdut.r1_5)=\{ns_topb-(ns_topb-ns_e2)*5/8\} v(xdut.r1_6)=\{ns_topb-(ns_topb-ns_e2)*6/8\}
+ v(xdut.r1_7)=\{ns_topb-(ns_topb-ns_e2)*7/8\}
+ v(xdut.r2_1)=\{ns_vref-(ns_vref-ns_e3)*1/19\} v(xdut.r2_2)=\{ns_vref-(ns_vref-ns_e3)*2/19\} v(xdut.r2_3)=\{ns_vref-(ns_vref-ns_e3)*3/19\}
+ v(xdut.r2_4)=\{ns_vref-(ns_vref-ns_e3)*4/19\} v(xdut.r2_5)=\{ns_vref-(ns_vref-ns_e3)*5/19\} v(xdut.r2_6)=\{ns_vref-(ns_vref-ns_e3)*6/19\}
+ v(xdut.r2_7)=\{ns_vref-(ns_vref-ns_e3)*7/19\} v(xdut.r2_8)=\{ns_vref-(ns_vref-ns_e3)*8/19\} v(xdut.r2_9)=\{ns_vref-(ns_vref-ns_e3)*9/19\}
+ v(xdut.r2_10)=\{ns_vref-(ns_vref-ns_e3)*10/19\} v(xdut.r2_11)=\{ns_vref-(ns_vref-ns_e3)*11/19\} v(xdut.r2_12)=\{ns_vref-(ns_vref-ns_e3)*12/19\}
+ v(xdut.r2_13)=\{ns_vref-(ns_vref-ns_e3)*13/19\} v(xdut.r2_14)=\{ns_vref-(ns_vref-ns_e3)*14/19\} v(xdut.r2_15)=\{ns_vref-(ns_vref-ns_e3)*15/19\}
+ v(xdut.r2_16)=\{ns_vref-(ns_vref-ns_e3)*16/19\} v(xdut.r2_17)=\{ns_vref-(ns_vref-ns_e3)*17/19\} v(xdut.r2_18)=\{ns_vref-(ns_vref-ns_e3)*18/19\}
+ v(xdut.rsu_1)=\{vdd*3/4\} v(xdut.rsu_2)=\{vdd*2/4\} v(xdut.rsu_3)=\{vdd*1/4\}
* With the default reltol VREF moved by 0.2 mV when the nodesets moved by 30 mV, so it is tightened.
.options reltol=1e-6

* WINDOWS OF A BIASED CORE
* VREF is window_vref_v of sizing.json. The others are the sizing code's figures over its nine corners and
* temperatures: IB1 1.689 to 3.899 uA a quarter wider, the copy VSG 1.426 to 1.482 V and the A1 tail up to
* 0.812 V widened by its VSG_MARGIN of 0.25 V. The tail's floor is the 0.25 V that MT needs.
* tests/test_bgr_bench.py recomputes them from the sizing code.
.csparam vref_low=1.1798 vref_high=1.2635 copy_low=1.3512e-6 copy_high=4.8753e-6
.csparam vsg_low=1.1761 vsg_high=1.7322 tail_low=0.25 tail_high=1.0616

.control
set num_threads=1

* OPERATING POINT
alterparam tns = $temp
reset
op
let ib1_ua = 1e6*i(vmib1)
let mirror_vsg = v(vin) - v(pg)
let a1_tail_v = v(xdut.tail)
print vref ib1_ua mirror_vsg a1_tail_v
set points = $curplot

* A1 LOOP
* Middlebrook's double injection at the probe: the voltage return ratio Tv with VPROBE driven, then the
* current return ratio Ti with IPROBE driven, combined as T = (Tv Ti - 1)/(Tv + Ti + 2). Every path of
* the loop, the positive one through Q1 and the negative one through R1, passes the probe.
* Both runs solve the parameters of the proved point above, so they repeat its root.
ac dec 20 10 1g
let voltage_return = -v(a1out)/v(pg)
set voltage = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1g
let current_return = i(vprobe)/(1 - i(vprobe))
let both = \{$voltage\}.voltage_return
let loop = (both*current_return - 1)/(both + current_return + 2)
let loop_gain = abs(loop)
let loop_phase = 180/pi*cph(loop)
meas ac a1_ugf_hz when loop_gain=1 fall=last
meas ac crossing_phase find loop_phase when loop_gain=1 fall=last
let start = real(loop[0])
if start > 1
  let a1_pm_deg = 180 + crossing_phase
  print a1_pm_deg
else
  echo the A1 loop gives no negative feedback at 10 Hz
end

* VREF OVER TEMPERATURE
set spread_points = ( )
set moved = 1
foreach temperature -40 27 125
  alterparam tns = $temperature
  reset
  option temp = $temperature
  op
  let op_temp = v(ntemp)
  print op_temp
  let off = abs(op_temp - ($temperature))
  if off > 0.01
    set moved = 0
    echo the step to $temperature C ran at $&op_temp C
  end
  set spread_points = ( $spread_points $curplot )
end
set points = ( $points $spread_points )

* OPERATING POINTS
set inside_all = $moved
foreach plot $points
  setplot $plot
  let vsg = v(vin) - v(pg)
  let inside = (v(vref) >= vref_low) & (v(vref) <= vref_high) & (i(vmib1) >= copy_low) & (i(vmib1) <= copy_high)
  let inside = inside & (vsg >= vsg_low) & (vsg <= vsg_high) & (v(xdut.tail) >= tail_low) & (v(xdut.tail) <= tail_high)
  let together = $inside_all * inside
  set inside_all = $&together
  if inside < 0.5
    let level = v(vref)
    let finger = i(vmib1)
    let tail = v(xdut.tail)
    echo outside its windows in $plot: VREF $&level V, IB1 $&finger A, copy VSG $&vsg V, A1 tail $&tail V
  end
end
let biased = $inside_all
print biased

* SPREAD
set cold = $spread_points[1]
set room = $spread_points[2]
set hot = $spread_points[3]
let cold_level = \{$cold\}.vref
let room_level = \{$room\}.vref
let hot_level = \{$hot\}.vref
let greatest = (cold_level + room_level + abs(cold_level - room_level))/2
let greatest = (greatest + hot_level + abs(greatest - hot_level))/2
let least = (cold_level + room_level - abs(cold_level - room_level))/2
let least = (least + hot_level - abs(least - hot_level))/2
let vref_spread_mv = 1000*(greatest - least)
print cold_level room_level hot_level vref_spread_mv
.endc
"}
C {sky130_fd_pr/corner.sym} -440 -480 0 0 {name=CORNER only_toplevel=true corner=tt}
