cm_gap, attempt 2: a servo of the stage-2 CMFB reference
========================================================

spice/cmservo.spice compares the I2 common mode with TAP14 and moves the
reference of the stage-2 CMFB until the two agree (Sevdel design notes,
section 28). It takes the replica and buffer offset out of the cycle mean
of the I2 common mode. The dc runs on the extracted core gave cm_gap
3.36, 3.02 and 5.05 mV at tt, ss and ff. At ff the gap that is left is
the CMFB's share ripple, which puts the strobe at the end of P2 a few mV
below the cycle mean, and its change with the flash code. The servo was
kept, and the row stayed open at ff.
