# res_xhigh_po ran away to kilovolts in a start-up transient

**Seen:** the thd bench at tt with a 1.62 V supply settled with OUT at -0.92 V, the first-stage
output at 2.8 V and the compensation node near -34 kV.

**Cause:** the kit models res_xhigh_po's body as a voltage-dependent behavioural resistor whose
resistance falls, and then turns negative, once the voltage across it is large. A fast edge
through the Miller capacitor put a large voltage across the 51 kOhm nulling resistor, and the
node ran away.

**Fix:** the nulling resistor is res_high_po, which is a linear model. Rf stays res_xhigh_po, as
the specification asks; the voltage across it stays within the model's well-behaved range.
