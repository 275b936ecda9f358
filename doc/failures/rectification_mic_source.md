# Rectification in the microphone source

**Seen:** with the tail filter in place, the 26 MHz carrier still shifts OUT's mean at ss 1.62 V
0 C: about 40 uV with the nominal microphone on the extracted blocks, and about -500 uV with a
40 uA microphone (rect_26m and rect_26m_hi benches). With mic_source from its schematic the nominal
case gives 1.5 uV.

**Cause:** M1 and its cascode share the 0.72 V between VDD and MIC at ss. The carrier divides
between them as M1's drain (NC) follows VDD: where NC follows it, the cascode's Vsd swings;
where NC stays put, M1's does. The cascode's n-well, on NC since the cascode gate is regulated,
adds 97 fF from NC to the substrate, so NC follows VDD less and M1, at its knee, rectifies on its
Vsd (without that capacitor the extracted case falls from 11.3 to 4.2 uV rms at the source). With
40 uA neither device has the headroom for +-150 mV, and the cascode leaves saturation at every
trough.

**Fix:** none yet that keeps the in-band supply row at ss: the cascode back on the VDD well
removes NC's well capacitance but leaves VPC too low for the regulation loop at 40 uA, and a
capacitor from NC to VDD would couple the supply into MIC near 1 MHz. Three attempts are recorded
(`make rect-attempts`), and the row stands pending with its figures.
