mic_source vpc_loop: return ratio of the cascode gate's loop at 10, 40 and 50 uA, by double injection
.include $ROOT/cells/mic_source.spice

* supply, microphone node held at the sense loop's 0.9 V, preset off, IPR open as bias_gen leaves it
VDD    vdd 0 {vdd}
VMIC   mic 0 0.9
VPD    pd 0 0
VPR    preset 0 0
VPRB   preset_b 0 {vdd}

* block, its loop opened between the level shift's output NF and the booster's gates NFB
XDUT   mic vg vpc nf nfb preset preset_b ipr pd vdd 0 mic_source

* injection at the break point (Tian): Vx in series, load side first, Ix into the load side
VX     nfb nf 0 ac 0
IX     0 nfb 0 ac 0

* bench stand-in for the servo: sets VDD - VG for the current in VTGT (10 mV per nA of error)
* through a transconductance behind a 1e9 s low-pass, so that in the loop's band VG is held by C_int
VTGT   itgt 0 10u
BSVIN  svin 0 V = v(vdd) - v(vg) - 0.7 - 1e7*(v(itgt) - i(VMIC))
RSV    svin sv 1e9
CSV    sv 0 1
BSV    0 vg I = 1e-3*v(sv)
.nodeset v(vg)={vdd - 0.8}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach case 10 40 50
  let itgt = $case*1e-6
  alter VTGT dc = $&itgt
  op
  let i_mic_ua = 1e6*i(VMIC)
  echo "op_i_mic_ua_{$case}u = $&i_mic_ua"
  if abs(i_mic_ua - $case) > 0.01*$case
    echo "op assertion failed: I(MIC) is not $case uA"
    quit 1
  end
  alter VX acmag=1
  ac dec 20 10 100meg
  let v1 = v(nfb)
  let i1 = i(VX)
  set p1 = $curplot
  alter VX acmag=0
  alter IX acmag=1
  ac dec 20 10 100meg
  let t = -1/(1 - 1/(2*({$p1}.i1*v(nfb) - {$p1}.v1*i(VX)) + {$p1}.v1 + i(VX)))
  wrdata loop_vpc_{$case}u.txt t
  alter IX acmag=0
end
.endc
.end
