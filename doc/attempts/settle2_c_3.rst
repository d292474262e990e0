settle2_c, attempt 3: more stage-2 bias current
===============================================

With the longer P2, c was 0.68% short at ss. The stage-2 bias current was
raised 1.5 times and then 2 times (settle2 bench, ss). The first gave
0.63% and the second 0.77% at 85 C: the faster loop settles closer, but
the lower output resistance raises the static error of the finite gain
at a feedback factor near 0.3 by more (Sevdel design notes, section 24).
Neither was kept. The row stays open; its best figure in the design is
0.66% (ss -40 C, CI run of commit 306008f). The finite gain and settling
of OTA2 multiply a, b and c alike and cancel in the stage-1 leakage
1 - a g1/c, which is the figure that costs SNDR (Sevdel design review,
case D9).
