v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cout is an MLCC (ESR 5 mohm, ESL 0.5 nH), 1 uF unless the parameter cout is set.
VPROBE is the loop-probe position between VOUT and VSENSE.
Loads are stepped by alter, so the kit's models are read once a run.
BLOAD draws the current set by ILOAD (1 V per A on iset) and fades out below 0.3 V, so a start-up
with VOUT still low cannot drive it negative. Its slope at 1.8 V is below 1e-20 S.
Nodesets near the working point and 1000 iterations keep Newton on the regulating solution,
where from zero it often fell into gmin stepping and a far root with VOUT at VIN.} -440 -240 0 0 0.3 0.3 {}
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
C {devices/isource.sym} 400 0 0 0 {name=ILOAD value="dc 0"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 400 30 0 0 {name=l16 sig_type=std_logic lab=iset}
C {devices/res.sym} 520 0 0 0 {name=RSET m=1 value=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l17 sig_type=std_logic lab=iset}
C {devices/lab_pin.sym} 520 30 0 0 {name=l18 sig_type=std_logic lab=0}
C {devices/bsource.sym} 640 0 0 0 {name=BLOAD VAR=I FUNC="v(iset)*0.5*(1+tanh((v(vout)-0.3)/0.05))" m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l19 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 640 30 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -440 120 0 0 {name=CONTROL only_toplevel=true value=".param vdd=3.3 cout=1u
.nodeset v(vout)=1.8 v(xdut.fb)=1.22 v(xdut.vref)=1.22 v(xdut.xbgr.pg)=\{vdd-1.45\}
.options itl1=1000
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.csparam mismatch_sample = \{MC_MM_SWITCH\}
.control
set num_threads=1

* NO LOAD
op
let iq_ua = -1e6 * i(vvin)
print iq_ua

* LOAD POINTS
* A mismatch sample must give one vout, so there it is printed once, at the load farthest from 1.8 V.
set points = ( )
foreach load 0.1m 1m 5m 10m 20m
  alter @iload[dc] = $load
  op
  set points = ( $points $curplot )
  if mismatch_sample < 0.5
    print vout
  end
end
set light = $points[1]
set heavy = $curplot
if mismatch_sample > 0.5
  set farthest = $light
  foreach plot $points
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

* SUPPLY REJECTION
ac lin 1 1k 1k
let psrr_1k_db = -db(v(vout))
print psrr_1k_db
ac lin 1 100k 100k
let rejection = -db(v(vout))
set worst = $curplot
alter @iload[dc] = 0.1m
ac lin 1 100k 100k
let rejection = -db(v(vout))
let previous = \{$worst\}.rejection
if rejection < previous
  set worst = $curplot
end
let psrr_100k_db = \{$worst\}.rejection
print psrr_100k_db

* OUTPUT NOISE
alter @iload[dc] = 0.1m
noise v(vout) vvin lin 1 1k 1k
let density = onoise_spectrum
set worst = $curplot
foreach load 1m 20m
  alter @iload[dc] = $load
  noise v(vout) vvin lin 1 1k 1k
  let density = onoise_spectrum
  let previous = \{$worst\}.density
  if density > previous
    set worst = $curplot
  end
end
let noise_1k_nv = 1e9 * \{$worst\}.density
print noise_1k_nv

* LINE REGULATION
* Every run steps VIN to 2.5 V and to 5.0 V itself, whatever vdd is, so the runs at
* both supply ends print the same figure. It is the worse of 0.1 and 20 mA, in percent
* of VOUT at 2.5 V per volt.
alter @iload[dc] = 0.1m
alter @vvin[dc] = 2.5
op
set low = $curplot
alter @vvin[dc] = 5.0
op
let line = 100 * abs(vout - \{$low\}.vout) / \{$low\}.vout / 2.5
set worst = $curplot
alter @iload[dc] = 20m
op
set high = $curplot
alter @vvin[dc] = 2.5
op
let line = 100 * abs(\{$high\}.vout - vout) / vout / 2.5
let previous = \{$worst\}.line
if line > previous
  set worst = $curplot
end
let line_reg_pct_per_v = \{$worst\}.line
print line_reg_pct_per_v
.endc
"}
