* ---- shoal_core.spice : analog core with its loop break points as ports -----------------------
* MIC_IN, VG_DRV and VREFQ_FB are joined to MIC, VG and VREFQ one level up; the loop bench
* opens them to inject.
.subckt shoal_core MIC MIC_IN OUT VG VG_DRV VREFQ VREFQ_FB VREF IREF EN PRESET PRESET_B BOOST
+ VDD VSS

* bias
XBIAS  IREF EN BOOST PRESET PRESET_B PD IB1 IB2 IBS IBB IBR IPR VPC VDD VSS bias_gen

* signal path
XREF   VREF VREFQ_FB VREFQ IBR PD VDD VSS ref_buf
XSENSE MIC MIC_IN VREFQ OUT IB1 IB2 PD VDD VSS sense_amp

* bias subtraction
XSRC   MIC VG VPC NF NF PRESET PRESET_B IPR PD VDD VSS mic_source
XSERVO OUT VREFQ VG_DRV IBS IBB PD VDD VSS servo_ota

* wire loads (estimated)
* VREFQ to sense_amp and servo inputs, 150 um met2
CWRQ   VREFQ VSS 15f
* OUT to servo input and pin, 150 um met2
CWOUT  OUT   VSS 15f
* PD across the macro, 300 um met1
CWPD   PD    VSS 30f
* VG from the servo's output to mic_source, 150 um met2 between VDD fence tracks, as inside
* mic_source: the field goes to VDD, and only the open ends see the substrate
CWVG   VG    VDD 15f
CWVGS  VG    VSS 1f
* MIC from sense_amp to mic_source, 150 um met2
CWMIC  MIC   VSS 15f
.ends shoal_core
