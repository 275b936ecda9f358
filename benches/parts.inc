* ---- parts.inc : bench microphone and drivers, not part of the macro ---------------------------

* electret microphone: JFET source follower, drain is the macro's MIC input
* about 20 uA at a 0.4 V source; the gate is driven by the bench
.subckt jfet_mic DRAIN GATE SRC VSS
J1    DRAIN GATE SRC jmic
RS    SRC   VSS 20k
CD    DRAIN VSS 2p
.model jmic njf vto=-0.5 beta=0.8m lambda=0.01 cgs=1p cgd=0.3p
.ends jfet_mic

* a microphone whose JFET has ten times the transconductance parameter, for 40 uA at a 0.8 V
* source with the drain still saturated at 0.9 V
.subckt jfet_mic_high DRAIN GATE SRC VSS
J1    DRAIN GATE SRC jmichigh
RS    SRC   VSS 20k
CD    DRAIN VSS 2p
.model jmichigh njf vto=-0.5 beta=8m lambda=0.01 cgs=1p cgd=0.3p
.ends jfet_mic_high

* logic input driver: a kit buffer from its own supply, so the macro's VDD current excludes it
.subckt logic_driver IN OUT VIO VSS
XB    IN VSS VSS VIO VIO OUT sky130_fd_sc_hd__buf_2
.ends logic_driver

* 32.768 kHz clock through a kit AND gate, so the host can stop it, 5 ns edges, rising at
* 15.259 us + k * 30.518 us
* Each ramp has a point every 0.1 ns, so the time step stays below the flops' clock-to-Q: at
* ngspice's default charge tolerance a step spans a whole edge, and the flops then see their
* own new state (rising edge) or pass D through (falling edge).
.subckt clock_32k OUT RUN VIO VSS
VCK   SRC 0 PWL(0.00000u 0 15.25379u 0 15.25389u {0.02*vdd} 15.25399u {0.04*vdd}
+ 15.25409u {0.06*vdd} 15.25419u {0.08*vdd} 15.25429u {0.1*vdd} 15.25439u {0.12*vdd}
+ 15.25449u {0.14*vdd} 15.25459u {0.16*vdd} 15.25469u {0.18*vdd} 15.25479u {0.2*vdd}
+ 15.25489u {0.22*vdd} 15.25499u {0.24*vdd} 15.25509u {0.26*vdd} 15.25519u {0.28*vdd}
+ 15.25529u {0.3*vdd} 15.25539u {0.32*vdd} 15.25549u {0.34*vdd} 15.25559u {0.36*vdd}
+ 15.25569u {0.38*vdd} 15.25579u {0.4*vdd} 15.25589u {0.42*vdd} 15.25599u {0.44*vdd}
+ 15.25609u {0.46*vdd} 15.25619u {0.48*vdd} 15.25629u {0.5*vdd} 15.25639u {0.52*vdd}
+ 15.25649u {0.54*vdd} 15.25659u {0.56*vdd} 15.25669u {0.58*vdd} 15.25679u {0.6*vdd}
+ 15.25689u {0.62*vdd} 15.25699u {0.64*vdd} 15.25709u {0.66*vdd} 15.25719u {0.68*vdd}
+ 15.25729u {0.7*vdd} 15.25739u {0.72*vdd} 15.25749u {0.74*vdd} 15.25759u {0.76*vdd}
+ 15.25769u {0.78*vdd} 15.25779u {0.8*vdd} 15.25789u {0.82*vdd} 15.25799u {0.84*vdd}
+ 15.25809u {0.86*vdd} 15.25819u {0.88*vdd} 15.25829u {0.9*vdd} 15.25839u {0.92*vdd}
+ 15.25849u {0.94*vdd} 15.25859u {0.96*vdd} 15.25869u {0.98*vdd} 15.25879u {vdd} 30.51258u {vdd}
+ 30.51268u {0.98*vdd} 30.51278u {0.96*vdd} 30.51288u {0.94*vdd} 30.51298u {0.92*vdd}
+ 30.51308u {0.9*vdd} 30.51318u {0.88*vdd} 30.51328u {0.86*vdd} 30.51338u {0.84*vdd}
+ 30.51348u {0.82*vdd} 30.51358u {0.8*vdd} 30.51368u {0.78*vdd} 30.51378u {0.76*vdd}
+ 30.51388u {0.74*vdd} 30.51398u {0.72*vdd} 30.51408u {0.7*vdd} 30.51418u {0.68*vdd}
+ 30.51428u {0.66*vdd} 30.51438u {0.64*vdd} 30.51448u {0.62*vdd} 30.51458u {0.6*vdd}
+ 30.51468u {0.58*vdd} 30.51478u {0.56*vdd} 30.51488u {0.54*vdd} 30.51498u {0.52*vdd}
+ 30.51508u {0.5*vdd} 30.51518u {0.48*vdd} 30.51528u {0.46*vdd} 30.51538u {0.44*vdd}
+ 30.51548u {0.42*vdd} 30.51558u {0.4*vdd} 30.51568u {0.38*vdd} 30.51578u {0.36*vdd}
+ 30.51588u {0.34*vdd} 30.51598u {0.32*vdd} 30.51608u {0.3*vdd} 30.51618u {0.28*vdd}
+ 30.51628u {0.26*vdd} 30.51638u {0.24*vdd} 30.51648u {0.22*vdd} 30.51658u {0.2*vdd}
+ 30.51668u {0.18*vdd} 30.51678u {0.16*vdd} 30.51688u {0.14*vdd} 30.51698u {0.12*vdd}
+ 30.51708u {0.1*vdd} 30.51718u {0.08*vdd} 30.51728u {0.06*vdd} 30.51738u {0.04*vdd}
+ 30.51748u {0.02*vdd} 30.51758u 0) r=0
XA    SRC RUN VSS VSS VIO VIO OUT sky130_fd_sc_hd__and2_1
.ends clock_32k
