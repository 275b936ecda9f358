pre_emphasis block: the closed arm's impedance from TAP, its zero, pole and boost with the corner's R1 || R2, and C_PE's C-V
.include $ROOT/cells/pre_emphasis.spice

* supplies, reference, bias
VDD    vdd 0 {vdd}
VREFQ  vrefq 0 0.9
IIBP   ibp 0 250n

* arm closed: PE and READY high, awake, BOOST low
VPE    pe 0 {vdd}
VRDY   ready 0 {vdd}
VBST   boost 0 0
VPD    pd 0 0

* TAP driven by a source: its DC sets the C-V point, its AC part reads the arm's impedance
VTAP   tap 0 dc 0.9 ac 1
XDUT   tap vrefq pe ready boost pd ibp vdd 0 pre_emphasis

* replicas of the T's strips, R1 = R2 = 40k at tt, each two 20k units in series, 1 uA each,
* their far ends at 0.9 V
VRB    rb 0 0.9
IR1    0 r1 1u
XR1A   r1 r1m 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.74 m=1
XR1B   r1m rb 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.74 m=1
IR2    0 r2 1u
XR2A   r2 r2m 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.74 m=1
XR2B   r2m rb 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.74 m=1

* a replica of one C_PE varactor unit, alone, for its own C-V
VCV    cv 0 dc 0.9 ac 1
XCVR   cv 0 0 sky130_fd_pr__cap_var_lvt w=30 l=10 m=1

* guesses for the operating points: the arm closed near 0.9 V
.nodeset v(xdut.pl)=0.9 v(xdut.n3)=0.9 v(xdut.sw)={vdd} v(xdut.swp)=0 v(xdut.swb)=0

.control
set num_threads=1
op
let r1 = (v(r1) - v(rb))/1u
let r2 = (v(r2) - v(rb))/1u
let rp = r1*r2/(r1 + r2)
let sw_v = v(xdut.sw)
set rp = "$&rp"
let r1_k = r1/1e3
let r2_k = r2/1e3
let rp_k = rp/1e3
echo "r1_kohm = $&r1_k"
echo "r2_kohm = $&r2_k"
echo "rpar_kohm = $&rp_k"
echo "sw_gate_v = $&sw_v"
let i_tap_na = 1e9*i(vtap)
let v_tail = v(xdut.tail)
let v_n2 = v(xdut.n2)
let v_pl = v(xdut.pl)
echo "arm closed: I(VTAP) $&i_tap_na nA, TAIL $&v_tail V, N2 $&v_n2 V, PL $&v_pl V"

* impedance at 200 Hz, 1 kHz and 10 kHz
ac lin 1 200 200
let z200 = 1/(-i(vtap))
let g200 = mag(1 + $rp/z200)
set g200 = "$&g200"
ac lin 1 1k 1k
let z1k = 1/(-i(vtap))
let c1k = -1/(2*pi*1e3*imag(z1k))
let r1k = real(z1k)
set c1k = "$&c1k"
set r1k = "$&r1k"
ac lin 1 10k 10k
let z10k = 1/(-i(vtap))
let c10k = -1/(2*pi*1e4*imag(z10k))
let r10k = real(z10k)
let ron = real((v(xdut.n3) - v(xdut.pl))/(-i(vtap)))
echo "ron_ohm = $&ron"
let g10k = mag(1 + $rp/z10k)
let r3_k = r10k/1e3
let r3_1k_k = $r1k/1e3
let c_1k_nf = $c1k*1e9
let c_10k_nf = c10k*1e9
let fz = 1/(2*pi*$c1k*(r10k + $rp))
let fp = 1/(2*pi*$c1k*r10k)
let boost = 1 + $rp/r10k
let boost_db = 20*log10(boost)
let g10k_200_db = 20*log10(g10k/$g200)
echo "r3_1k_kohm = $&r3_1k_k"
echo "r3_10k_kohm = $&r3_k"
echo "cpe_1k_nf = $&c_1k_nf"
echo "cpe_10k_nf = $&c_10k_nf"
echo "fz_hz = $&fz"
echo "fp_hz = $&fp"
echo "boost = $&boost"
echo "boost_db = $&boost_db"
echo "gain_10k_over_200_db = $&g10k_200_db"

* C-V over TAP's 0.9 V +- 0.15 V, at 1 kHz: C_PE through the closed arm, and the varactor unit alone
set cpe_min = 1
set cpe_max = 0
set cvar_min = 1
set cvar_max = 0
set r3_min = 1e9
set r3_max = 0
* each point from a fresh start, with the guesses above: from the previous point's solution Newton
* put hundreds of volts on the varactor's charge expression at ff, and its cosh overflowed
foreach vv 0.75 0.80 0.85 0.90 0.95 1.00 1.05
  reset
  alter VTAP dc = $vv
  alter VCV dc = $vv
  ac lin 1 1k 1k
  let cpe = -1/(2*pi*1e3*imag(1/(-i(vtap))))
  let cvar = -1/(2*pi*1e3*imag(1/(-i(vcv))))
  let cpe_nf = cpe*1e9
  let cvar_ff = cvar*1e15
  let r3v = real(1/(-i(vtap)))/1e3
  echo "cv point: TAP $vv V, C_PE $&cpe_nf nF, varactor unit $&cvar_ff fF, R3 $&r3v kOhm"
  if r3v < $r3_min
    set r3_min = "$&r3v"
  end
  if r3v > $r3_max
    set r3_max = "$&r3v"
  end
  if cpe < $cpe_min
    set cpe_min = "$&cpe"
  end
  if cpe > $cpe_max
    set cpe_max = "$&cpe"
  end
  if cvar < $cvar_min
    set cvar_min = "$&cvar"
  end
  if cvar > $cvar_max
    set cvar_max = "$&cvar"
  end
  if $vv = 0.75
    set cpe_lo = "$&cpe"
    set cvar_lo = "$&cvar"
  end
  if $vv = 0.90
    set cpe_mid = "$&cpe"
    set cvar_mid = "$&cvar"
  end
  if $vv = 1.05
    set cpe_hi = "$&cpe"
    set cvar_hi = "$&cvar"
  end
end
let cpe_span = 100*($cpe_max - $cpe_min)/$cpe_mid
let cvar_span = 100*($cvar_max - $cvar_min)/$cvar_mid
let cpe_lo_pct = 100*($cpe_lo/$cpe_mid - 1)
let cpe_hi_pct = 100*($cpe_hi/$cpe_mid - 1)
let cvar_lo_pct = 100*($cvar_lo/$cvar_mid - 1)
let cvar_hi_pct = 100*($cvar_hi/$cvar_mid - 1)
let cvar_unit_ff = $cvar_mid*1e15
let r3_span = 1e3*($r3_max - $r3_min)
echo "r3_span_ohm = $&r3_span"
echo "cpe_cv_span_pct = $&cpe_span"
echo "cpe_0v75_pct = $&cpe_lo_pct"
echo "cpe_1v05_pct = $&cpe_hi_pct"
echo "cvar_cv_span_pct = $&cvar_span"
echo "cvar_0v75_pct = $&cvar_lo_pct"
echo "cvar_1v05_pct = $&cvar_hi_pct"
echo "cvar_unit_ff = $&cvar_unit_ff"

.endc
.end
