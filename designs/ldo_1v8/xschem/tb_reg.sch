v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cout is an MLCC (ESR 5 mohm, ESL 0.5 nH), 1 uF unless the parameter cout is set.
VPROBE is the loop-probe position between VOUT and VSENSE.
BLOAD draws the current set by ILOAD (1 V per A on iset) and fades out below 0.3 V, so a start-up
with VOUT still low cannot drive it negative. Its slope at 1.8 V is below 1e-20 S.
The res_xhigh_po body turns negative at large voltages, and Newton iterates that wander there overflow
or settle on a wrong root. Every operating point therefore starts from nodesets on every node for its
own temperature, supply and load (lines fitted to the tt solutions at -40, 27 and 125 C), set by
alterparam and reset, and gmin stepping is skipped, so a failed Newton goes to source stepping.
Each operating point is checked against the windows of sizing.json, and the bench prints regulating.} -440 -240 0 0 0.3 0.3 {}
C {devices/vsource.sym} -400 0 0 0 {name=VVIN value="dc \{vdd\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {ldo_1v8.sym} -150 0 0 0 {name=XDUT}
C {devices/lab_pin.sym} -250 -10 0 0 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -250 10 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -50 -10 0 1 {name=l5 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -50 10 0 1 {name=l6 sig_type=std_logic lab=vsense}
C {devices/vsource.sym} 100 0 0 0 {name=VPROBE value=0 savecurrent=false}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l7 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 100 30 0 0 {name=l8 sig_type=std_logic lab=vsense}
C {devices/capa.sym} 250 0 0 0 {name=COUT m=1 value=\{cout\}}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l9 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 250 30 0 0 {name=l10 sig_type=std_logic lab=cesr}
C {devices/res.sym} 250 100 0 0 {name=RESR m=1 value=5m}
C {devices/lab_pin.sym} 250 70 0 0 {name=l11 sig_type=std_logic lab=cesr}
C {devices/lab_pin.sym} 250 130 0 0 {name=l12 sig_type=std_logic lab=cesl}
C {devices/ind.sym} 250 200 0 0 {name=LESL m=1 value=0.5n}
C {devices/lab_pin.sym} 250 170 0 0 {name=l13 sig_type=std_logic lab=cesl}
C {devices/lab_pin.sym} 250 230 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/isource.sym} 400 0 0 0 {name=ILOAD value="dc \{iload\}"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 400 30 0 0 {name=l16 sig_type=std_logic lab=iset}
C {devices/res.sym} 520 0 0 0 {name=RSET m=1 value=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l17 sig_type=std_logic lab=iset}
C {devices/lab_pin.sym} 520 30 0 0 {name=l18 sig_type=std_logic lab=0}
C {devices/bsource.sym} 640 0 0 0 {name=BLOAD VAR=I FUNC="v(iset)*0.5*(1+tanh((v(vout)-0.3)/0.05))" m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l19 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 640 30 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -440 120 0 0 {name=CONTROL only_toplevel=true value=".param vdd=3.3 cout=1u tns=27 iload=0
.param dt=\{tns-27\} heavy=\{sqrt(iload/20m)\}
.param ns_vref=\{1.2256-1e-6*dt\} ns_topb=\{1.4832-3.235e-3*dt\} ns_e2=\{1.2797-3.924e-3*dt\} ns_e3=\{0.7408-1.617e-3*dt\}
.param ns_e4=\{0.7426-1.619e-3*dt\} ns_e5=\{0.6410-1.964e-3*dt\} ns_nb=\{0.9157-7.41e-4*dt\} ns_tail=\{0.4804-1.588e-3*dt\}
.param ns_ib2=\{1.5507+1.335e-3*dt\} ns_pg=\{1.4432-2.0e-4*dt\} ns_d1=\{1.4485-2.3e-4*dt\}
.param ns_ad1=\{1.2946-6.31e-4*dt\} ns_n1=\{1.1573-8.48e-4*dt\} ns_s=\{0.5208+1.711e-3*dt\} ns_atail=\{0.3174+8.94e-4*dt\}
.param ns_vsg=\{0.8754-1.899e-3*dt+(0.5729+1.078e-3*dt+0.06*(5-vdd))*heavy\}
.nodeset v(vout)=1.8 v(vsense)=1.8 v(xdut.fb)=\{ns_vref\} v(xdut.vref)=\{ns_vref\}
+ v(xdut.ib1)=\{ns_nb\} v(xdut.ib2)=\{ns_ib2\} v(xdut.pg)=\{vdd-ns_pg\} v(xdut.gate)=\{vdd-ns_vsg\}
+ v(xdut.xamp.d1)=\{vdd-ns_ad1\} v(xdut.xamp.n1)=\{vdd-ns_n1\} v(xdut.xamp.nz)=\{vdd-ns_n1\}
+ v(xdut.xamp.s1)=\{ns_s\} v(xdut.xamp.s2)=\{ns_s\} v(xdut.xamp.tail)=\{ns_atail\}
+ v(xdut.xbgr.d1)=\{vdd-ns_d1\} v(xdut.xbgr.topa)=\{ns_topb\} v(xdut.xbgr.topb)=\{ns_topb\}
+ v(xdut.xbgr.e2)=\{ns_e2\} v(xdut.xbgr.e3)=\{ns_e3\} v(xdut.xbgr.e4)=\{ns_e4\} v(xdut.xbgr.e5)=\{ns_e5\}
+ v(xdut.xbgr.nb)=\{ns_nb\} v(xdut.xbgr.tail)=\{ns_tail\} v(xdut.xbgr.x)=0.0165
+ v(xdut.xbgr.r1_1)=\{ns_topb-(ns_topb-ns_e2)*1/8\} v(xdut.xbgr.r1_2)=\{ns_topb-(ns_topb-ns_e2)*2/8\}
+ v(xdut.xbgr.r1_3)=\{ns_topb-(ns_topb-ns_e2)*3/8\} v(xdut.xbgr.r1_4)=\{ns_topb-(ns_topb-ns_e2)*4/8\}
+ v(xdut.xbgr.r1_5)=\{ns_topb-(ns_topb-ns_e2)*5/8\} v(xdut.xbgr.r1_6)=\{ns_topb-(ns_topb-ns_e2)*6/8\}
+ v(xdut.xbgr.r1_7)=\{ns_topb-(ns_topb-ns_e2)*7/8\}
+ v(xdut.xbgr.rsu_1)=\{vdd*3/4\} v(xdut.xbgr.rsu_2)=\{vdd*2/4\} v(xdut.xbgr.rsu_3)=\{vdd*1/4\}
.options itl1=1000 gminsteps=0
.csparam mismatch_sample = \{MC_MM_SWITCH\}
.csparam supply = \{vdd\}
.control
set num_threads=1

* WINDOWS
* window_* of sizing.json, checked by tests/test_reg_bench.py
let vref_lo = 1.1798
let vref_hi = 1.2635
let vout_lo = 1.7359
let vout_hi = 1.8591
let fb_error = 0.01
let pass_lo = 0.3181
let pass_hi = 1.9388
let second_lo = 0.7658
let second_hi = 1.5061

* OPERATING POINTS
* No load, the five loads at the run's VIN, then 0.1 and 20 mA at both ends of VIN for line regulation.
alterparam tns = $temp
set vin_run = $&supply
set regulating = 1
set points = ( )
set supplies = ( $vin_run $vin_run $vin_run $vin_run $vin_run $vin_run 2.5 5.0 5.0 2.5 )
foreach load 0 0.1m 1m 5m 10m 20m 0.1m 0.1m 20m 20m
  set vin = $supplies[1]
  shift supplies
  alterparam vdd = $vin
  alterparam iload = $load
  reset
  op
  set points = ( $points $curplot )
  let vo = v(vout)
  let vr = v(xdut.vref)
  let error = abs(v(xdut.fb) - vr)
  let pass = v(vin) - v(xdut.gate)
  let second = v(vin) - v(xdut.xamp.n1)
  let inside = vo ge vout_lo and vo le vout_hi and vr ge vref_lo and vr le vref_hi and error le fb_error
  let inside = inside and pass ge pass_lo and pass le pass_hi and second ge second_lo and second le second_hi
  if inside eq 0
    set regulating = 0
    echo outside its windows at VIN $vin V and $load A: vout $&vo vref $&vr fb error $&error pass VSG $&pass second VSG $&second
  end
end
let regulating = $regulating
print regulating
alterparam vdd = $vin_run
alterparam iload = 0

* NO LOAD
let iq_ua = -1e6 * \{$points[1]\}.vvin#branch
print iq_ua

* LOAD POINTS
* A mismatch sample must give one vout, so there it is printed once, at the load farthest from 1.8 V.
set loaded = ( $points[2] $points[3] $points[4] $points[5] $points[6] )
if mismatch_sample < 0.5
  foreach plot $loaded
    print \{$plot\}.vout
  end
end
set light = $points[2]
set heavy = $points[6]
if mismatch_sample > 0.5
  set farthest = $light
  foreach plot $loaded
    let deviation = abs(\{$plot\}.vout - 1.8)
    let previous = abs(\{$farthest\}.vout - 1.8)
    if deviation > previous
      set farthest = $plot
    end
  end
  print \{$farthest\}.vout
end
let load_reg_pct = 100 * abs(\{$light\}.vout - \{$heavy\}.vout) / \{$light\}.vout
print load_reg_pct

* LINE REGULATION
* The worse of 0.1 and 20 mA from 2.5 to 5.0 V, whatever VIN the run is at, in percent of VOUT at 2.5 V per volt.
let light_line = 100 * abs(\{$points[8]\}.vout - \{$points[7]\}.vout) / \{$points[7]\}.vout / 2.5
let heavy_line = 100 * abs(\{$points[9]\}.vout - \{$points[10]\}.vout) / \{$points[10]\}.vout / 2.5
let line_reg_pct_per_v = light_line
if heavy_line > light_line
  let line_reg_pct_per_v = heavy_line
end
print line_reg_pct_per_v

* SUPPLY REJECTION
* The AC and noise runs below solve the same parameters as proved points above, so they repeat those roots.
alterparam iload = 20m
reset
ac lin 1 1k 1k
let psrr_1k_db = -db(v(vout))
print psrr_1k_db
ac lin 1 100k 100k
let rejection = -db(v(vout))
set worst = $curplot
alterparam iload = 0.1m
reset
ac lin 1 100k 100k
let rejection = -db(v(vout))
let previous = \{$worst\}.rejection
if rejection < previous
  set worst = $curplot
end
let psrr_100k_db = \{$worst\}.rejection
print psrr_100k_db

* OUTPUT NOISE
noise v(vout) vvin lin 1 1k 1k
let density = onoise_spectrum
set worst = $curplot
foreach load 1m 20m
  alterparam iload = $load
  reset
  noise v(vout) vvin lin 1 1k 1k
  let density = onoise_spectrum
  let previous = \{$worst\}.density
  if density > previous
    set worst = $curplot
  end
end
let noise_1k_nv = 1e9 * \{$worst\}.density
print noise_1k_nv
.endc
"}
C {sky130_fd_pr/corner.sym} -440 -480 0 0 {name=CORNER only_toplevel=true corner=tt}
