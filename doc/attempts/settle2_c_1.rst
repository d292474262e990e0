settle2_c, attempt 1: bias lines that slewed after power-down
=============================================================

Row settle2_c holds the stage-2 DAC coefficient c within 0.5% of 1/2 at
the end of P2. On the extracted core the settle2 bench at ss -40 C gave
c 2.12% short on the first DAC step after wake, because the top and
cascode gate lines of the OTA slewed for about 250 ns after power-down on
10 uA. Those branches were given 40 and 20 uA, with their diodes widened
in proportion (Sevdel design notes, section 23). The first step after
wake was no longer the worst, and the row's figure fell to 0.77% at ss.
The change was kept, and the row stayed open.
