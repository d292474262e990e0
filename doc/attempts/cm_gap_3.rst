cm_gap, attempt 3: a servo that integrates only in late P2
==========================================================

To hold the I2 common mode at the strobe rather than over the cycle, the
servo's integration was gated to the end of P2 (Sevdel design notes,
section 29). In P1 this tied the first stage's output to the mirror node
that the second stage compares against, which then moved with the P1
error. The servo still held about the cycle mean, converged over more
than 10 us in one mismatch sample at ss, and left a gap of 61.8 mV at the
start of that record. The gating was removed. The row stays open, with
5.05 mV at ff as its best figure (CI run of commit 306008f).
