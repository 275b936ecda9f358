# Rectification in the sense amplifier's input stage

**Seen:** a constant 26 MHz carrier of 300 mVpp on VDD shifted OUT's mean by -195 uV at ss
1.62 V 0 C with the nominal microphone (rect_26m bench, extracted blocks): 60 uV rms at the
microphone's source for a carrier modulated 100% at 1 kHz, against 4 uV. Each block's supply moving
alone rectified little; all of them on one moving supply did.

**Cause:** the input pair's tail source has 0.19 V of Vsd at ss, so every carrier trough drove it
into triode and its current carried a large 26 MHz component. The pair mixed it with the carrier
difference between its inputs: MIC carried about 11 mVpp, from the microphone source's drain
capacitance to its well, against 3 mVpp on VREFQ. With the tail group on a quiet supply the shift
at MIC fell from -241 to -0.9 uV.

**Fix:** the tail group (its diode, the tail source, its coupling capacitor and power-down switch)
sits on VTF, in an n-well of its own, behind 5 kOhm and 10 pF (corner 3.2 MHz, 12 mV drop). With
the schematics the 26 MHz case then gives 1.5, 1.3 and 0.9 uV at ss, tt and ff, and the 2 MHz
square 0.2 to 0.7 uV; the supply rows keep their margins.
