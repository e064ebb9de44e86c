v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IB1 and IB2 are each a quarter of VT ln(2304) across one R1 position, so they follow the tile's PTAT bias over
temperature and resistor corner: 2.5 uA at tt 27 C. The position is two res_xhigh_po 5.73/14.11 in parallel, drawn
twice because ngspice ignores m on the kit resistor, whose body is a behavioural element. REF is VREF of sizing.json.
MPASS is the tile's pass array (120 fingers of 10/0.5) into VOUT at 1.8 V, so GATE carries the pass gate's load.
The bench loop sets the pass current to the load plus the 60 uA divider. BFB moves FB by 0.1 V tanh(100 e) about
REF, with e the relative pass current error after a 1e12 s low-pass (1 ohm and 1e12 F, so that its node stays
well conditioned in .op). The loop is closed in .op and open at 1 mHz and above, and FB within 10 mV of REF
also puts the pass current within 0.1 % of its target. The gain is read at the pins as v(gate)/v(fb), which
leaves any leak through the loop out of it. BTEMP reads back the temperature of each operating point.} -440 -340 0 0 0.3 0.3 {}
C {devices/vsource.sym} -400 0 0 0 {name=VVIN value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -520 0 0 0 {name=VREF value="dc 1.22346" savecurrent=false}
C {devices/lab_pin.sym} -520 -30 0 0 {name=l3 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -520 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {error_amp.sym} -150 0 0 0 {name=XDUT}
C {devices/lab_pin.sym} -250 -50 0 0 {name=l5 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -250 -30 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -250 -10 0 0 {name=l7 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -250 10 0 0 {name=l8 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -250 30 0 0 {name=l9 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} -250 50 0 0 {name=l10 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} -50 -50 0 1 {name=l11 sig_type=std_logic lab=gate}
T {PASS GATE LOAD} 40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 0 0 0 {name=MPASS model=pfet_g5v0d10v5 W=10 L=0.5 nf=1 mult=120 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l12 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l13 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 120 0 0 1 {name=l14 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 120 30 0 1 {name=l15 sig_type=std_logic lab=drain}
C {devices/vsource.sym} 240 0 0 0 {name=VMPASS value=0 savecurrent=false}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l16 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 240 30 0 0 {name=l17 sig_type=std_logic lab=vout}
C {devices/vsource.sym} 360 0 0 0 {name=VVOUT value="dc 1.8" savecurrent=false}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l18 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 360 30 0 0 {name=l19 sig_type=std_logic lab=0}
T {BIAS} -440 140 0 0 0.4 0.4 {}
C {devices/bsource.sym} -400 240 0 0 {name=BPTAT VAR=V FUNC="8.617333262e-5*(temper+273.15)*ln(2304)/8" m=1}
C {devices/lab_pin.sym} -400 210 0 0 {name=l20 sig_type=std_logic lab=ptat}
C {devices/lab_pin.sym} -400 270 0 0 {name=l21 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} -280 240 0 0 {name=R1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} -220 240 0 0 {name=R1B model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -220 210 0 0 {name=l22b sig_type=std_logic lab=ptat}
C {devices/lab_pin.sym} -220 270 0 0 {name=l23b sig_type=std_logic lab=r1end}
C {devices/lab_pin.sym} -240 240 0 0 {name=l24b sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -280 210 0 0 {name=l22 sig_type=std_logic lab=ptat}
C {devices/lab_pin.sym} -280 270 0 0 {name=l23 sig_type=std_logic lab=r1end}
C {devices/lab_pin.sym} -300 240 0 0 {name=l24 sig_type=std_logic lab=0}
C {devices/vsource.sym} -160 240 0 0 {name=VR1 value=0 savecurrent=false}
C {devices/lab_pin.sym} -160 210 0 0 {name=l25 sig_type=std_logic lab=r1end}
C {devices/lab_pin.sym} -160 270 0 0 {name=l26 sig_type=std_logic lab=0}
C {devices/bsource.sym} -40 240 0 0 {name=BIB1 VAR=I FUNC="0.25*i(VR1)" m=1}
C {devices/lab_pin.sym} -40 210 0 0 {name=l27 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -40 270 0 0 {name=l28 sig_type=std_logic lab=ib1}
C {devices/bsource.sym} 80 240 0 0 {name=BIB2 VAR=I FUNC="0.25*i(VR1)" m=1}
C {devices/lab_pin.sym} 80 210 0 0 {name=l29 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 80 270 0 0 {name=l30 sig_type=std_logic lab=ib2}
C {devices/bsource.sym} 200 240 0 0 {name=BTEMP VAR=V FUNC=temper m=1}
C {devices/lab_pin.sym} 200 210 0 0 {name=l31 sig_type=std_logic lab=ntemp}
C {devices/lab_pin.sym} 200 270 0 0 {name=l32 sig_type=std_logic lab=0}
T {BENCH LOOP} -440 340 0 0 0.4 0.4 {}
C {devices/isource.sym} -400 440 0 0 {name=ITARGET value="dc \{iload+idiv\}"}
C {devices/lab_pin.sym} -400 410 0 0 {name=l33 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -400 470 0 0 {name=l34 sig_type=std_logic lab=iset}
C {devices/res.sym} -280 440 0 0 {name=RSET m=1 value=1}
C {devices/lab_pin.sym} -280 410 0 0 {name=l35 sig_type=std_logic lab=iset}
C {devices/lab_pin.sym} -280 470 0 0 {name=l36 sig_type=std_logic lab=0}
C {devices/bsource.sym} -160 440 0 0 {name=BSENSE VAR=V FUNC="i(VMPASS)/v(iset)-1" m=1}
C {devices/lab_pin.sym} -160 410 0 0 {name=l37 sig_type=std_logic lab=isense}
C {devices/lab_pin.sym} -160 470 0 0 {name=l38 sig_type=std_logic lab=0}
C {devices/res.sym} -40 440 0 0 {name=RLOW m=1 value=1}
C {devices/lab_pin.sym} -40 410 0 0 {name=l39 sig_type=std_logic lab=isense}
C {devices/lab_pin.sym} -40 470 0 0 {name=l40 sig_type=std_logic lab=islow}
C {devices/capa.sym} 80 440 0 0 {name=CLOW m=1 value=1e12}
C {devices/lab_pin.sym} 80 410 0 0 {name=l41 sig_type=std_logic lab=islow}
C {devices/lab_pin.sym} 80 470 0 0 {name=l42 sig_type=std_logic lab=0}
C {devices/bsource.sym} 200 440 0 0 {name=BFB VAR=V FUNC="0.1*tanh(100*v(islow))" m=1}
C {devices/lab_pin.sym} 200 410 0 0 {name=l43 sig_type=std_logic lab=fbset}
C {devices/lab_pin.sym} 200 470 0 0 {name=l44 sig_type=std_logic lab=ref}
C {devices/vsource.sym} 320 440 0 0 {name=VAC value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 320 410 0 0 {name=l45 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 320 470 0 0 {name=l46 sig_type=std_logic lab=fbset}
C {devices/code_shown.sym} -440 560 0 0 {name=CONTROL only_toplevel=true value=".param vdd=3.3 tns=27 iload=20m idiv=60u
* NODESETS
* Every node starts near this bench's tt solution for its temperature, supply and load, from lines through
* the solutions at -40, 27 and 125 C. Without them 16 of the 18 corner points ended at a wrong root or
* overflowed in the RZ body; with them each converges straight from its nodesets.
.param dt=\{tns-27\} heavy=\{sqrt(iload/20m)\}
.param ns_nb=\{0.9153-7.36e-4*dt\} ns_ib2=\{1.5501+1.351e-3*dt\} ns_d1=\{1.2918-6.31e-4*dt\} ns_n1=\{1.142-8.88e-4*dt\}
.param ns_s=\{0.5192+1.718e-3*dt\} ns_tail=\{0.3161+8.93e-4*dt\}
.param ns_vsg=\{0.8472-2.046e-3*dt+(0.5983+1.202e-3*dt+0.057*(5-vdd))*heavy\}
.nodeset v(fb)=1.22346 v(fbset)=1.22346 v(gate)=\{vdd-ns_vsg\} v(drain)=1.8 v(isense)=0 v(islow)=0
+ v(ib1)=\{ns_nb\} v(ib2)=\{ns_ib2\} v(xdut.d1)=\{vdd-ns_d1\} v(xdut.n1)=\{vdd-ns_n1\} v(xdut.nz)=\{vdd-ns_n1\}
+ v(xdut.s1)=\{ns_s\} v(xdut.s2)=\{ns_s\} v(xdut.tail)=\{ns_tail\}
.options itl1=1000 gminsteps=0
.control
set num_threads=1

* WINDOWS
* pass, second and fb_error are window_* of sizing.json. The tail spans the sizing code's greatest need of MN5
* to its greatest tail voltage plus VSG_MARGIN, and the pair VDS its 4 VT floor to its greatest VDS plus
* VSG_MARGIN, over the nine corners. tests/test_error_amp_bench.py recomputes them from the sizing code.
let pass_lo = 0.3181
let pass_hi = 1.9388
let second_lo = 0.7658
let second_hi = 1.5061
let fb_error = 0.01
let tail_lo = 0.1947
let tail_hi = 0.8232
let pair_hi = 0.5862

* OPERATING POINTS
* 20 mA and no load, each proved, then its ac run from the same parameters, which repeats its root.
alterparam tns = $temp
set biased = 1
set gain_found = 1
set zero_found = 1
set acplots = ( )
foreach load 20m 0
  alterparam iload = $load
  reset
  op
  let pair_lo = 4*8.617333262e-5*(v(ntemp)+273.15)
  let pass = v(vin) - v(gate)
  let second = v(vin) - v(xdut.n1)
  let error = abs(v(fb) - v(ref))
  let tail = v(xdut.tail)
  let pair1 = v(xdut.s1) - v(xdut.tail)
  let pair2 = v(xdut.s2) - v(xdut.tail)
  let bias = 0.25e6*i(vr1)
  let inside = pass ge pass_lo and pass le pass_hi and second ge second_lo and second le second_hi
  let inside = inside and error le fb_error and tail ge tail_lo and tail le tail_hi
  let inside = inside and pair1 ge pair_lo and pair1 le pair_hi and pair2 ge pair_lo and pair2 le pair_hi
  echo operating point at $load A: pass VSG $&pass second VSG $&second fb error $&error tail $&tail pair VDS $&pair1 $&pair2 IB1 $&bias uA
  if inside eq 0
    set biased = 0
    echo outside its windows at $load A
  end

  * GAIN AND ZERO
  * The phase passes -45 degrees falling near the dominant pole p and rising near the zero z. With only p and z
  * the two crossings add to z - p and multiply to z p, so z is solved from both, free of the pole's pull.
  ac dec 20 1m 10meg
  set acplots = ( $acplots $curplot )
  let response = v(gate)/v(fb)
  let phase = 180/pi*cph(response)
  let magnitude = mag(response[0])
  if magnitude > 0
    let gain_here = db(magnitude)
  else
    set gain_found = 0
    echo no gain at $load A
  end
  let fall_here = -1
  let rise_here = -1
  meas ac fall_here when phase=-45 fall=1
  meas ac rise_here when phase=-45 rise=1
  if fall_here > 0 and rise_here > 0
    let sum = fall_here + rise_here
    let zero_here = (sum + sqrt(sum*sum + 4*fall_here*rise_here))/2
  else
    set zero_found = 0
    echo no zero found at $load A
  end
  if real(response[0]) le 0
    set biased = 0
    echo FB does not drive GATE in phase at $load A
  end
end

* FIGURES
* A figure missing at either point is left unprinted, so its row cannot pass.
let found = $gain_found
if found eq 1
  let gain_db = 1e99
  foreach plot $acplots
    let gain_point = \{$plot\}.gain_here
    if gain_point < gain_db
      let gain_db = gain_point
    end
  end
  print gain_db
end
let found = $zero_found
if found eq 1
  let zero_hz = 0
  foreach plot $acplots
    let zero_point = \{$plot\}.zero_here
    if zero_point > zero_hz
      let zero_hz = zero_point
    end
  end
  print zero_hz
end
let biased = $biased
print biased
.endc
"}
C {sky130_fd_pr/corner.sym} -440 -480 0 0 {name=CORNER only_toplevel=true corner=tt}
