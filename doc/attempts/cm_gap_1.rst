cm_gap, attempt 1: VBC buffer pair and mirror at L 2 and 4 um
=============================================================

Row cm_gap holds the I2 common mode at the strobe within 5 mV of the
mid-point of TAP8 and TAP20. On the extracted core most of the gap was
the VBC buffer's systematic offset, because its pair works at drain
voltages about 0.4 V apart at ss. With the buffer's pair and mirror at
L 2 um the common-mode error of DC sweeps fell from 1.4, 5.6 and 2.0 mV
to 1.2, 4.3 and 1.2 mV at tt, ss and ff, but the wake slowed, and L 4 um
broke the wide-metal spacing rule of the drawn buffer (Sevdel design
notes, sections 18 and 25). The buffer was kept at 1 um, and the dc runs
then gave 1.30, 6.29 and 5.05 mV at tt, ss and ff.
