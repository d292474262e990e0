settle2_c, attempt 2: a longer P2
=================================

With the bias-line fix in place, c was 0.77% short at ss on the extracted
core. About half of what is left at the end of P2 is the closed-loop
settling error of OTA2, so P2 was made to rise one delay cell after the
fall of P1D instead of three, which gives it about 1.5 ns more at ss
(Sevdel design notes, section 24). The settle2 bench then gave 0.68% at
ss -40 C. The change was kept, and the row stayed open.
