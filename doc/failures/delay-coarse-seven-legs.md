# Seven coarse legs cut coarse code 15 below 20 ns

## Symptom

The coarse range was re-spanned so that P1 (about 22 ns) cuts fewer coarse codes. The first estimate moved three of the 17 fine legs to the coarse side, which gave 7 coarse legs and 14 fine legs, still 21 in the fine range. The pulse testbench on the extracted layout at ff_85C_1v98 then gave 19.21 ns at coarse code 15, under the 20 ns of the specification's coarse maximum row (`signoff sim signoff/apusc.toml pulse --corner ff_85C_1v98`, 37 CPU s).

## Cause

Coarse code 15 was 34.3 ns at ff_85C_1v98 with 4 coarse legs. Its width is almost all ramp time, so it falls nearly as the inverse of the leg count, and 34.3 x 4 / 7 is 19.6 ns. The extracted run came out 0.4 ns lower than that, and 6 legs also came out 0.4 ns under the same scaling.

## Fix

The coarse range takes 6 legs and the fine range keeps 15 behind the RANGE switch, so the fine range still has 21. Every leg stays a 1 by 1 um unit of the common-centroid mirror row, so the next step finer than one leg would need an odd-sized leg, which was not tried. With 6 legs the pulse testbench (extracted) gives 22.51 ns at coarse code 15 at ff_85C_1v98, 30.52 ns at tt_27C_1v80 and 48.01 ns at ss_m20C_1v62, and coarse code 0 comes to 1.48 ns at tt_27C_1v80.
