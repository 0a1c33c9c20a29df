# 2:3 dump starved by S4 at 0.9 V

## Symptom

With the 2:3 switches added and S4 unchanged, the ratio testbench at ss_m20C_1v62, VOUT 0.9 V and a full 20 ns S1 pulse moved only 4.17 pC a cycle from VIN and 4.93 pC into VOUT once the cycles had settled (cycles 16 to 24). That carries about 100 uA, against the 300 uA that the 2:3 ratio must carry at 0.9 V. At 0.8 V the same testbench moved 31.2 pC from VIN and 45.4 pC into VOUT, so the charge phase was not the limit.

## Cause

In the 2:3 dump S4 takes T1 to VOUT, so its source sits at VOUT. With its body on ground, nfet_01v8_lvt at 0.9 V with 1.62 V on the gate gives about 81 kohm um when slow and cold (9.7 kohm um at 0.8 V), so the 120 um of S4 is near 700 ohm. The stacked capacitors then hardly dump within P2, and the next charge phase starts with almost no headroom. The 2:1 ratio never showed it, because there S4 conducts at 0.45 to 0.7 V.

S4 cannot become a transmission gate, because the switch matrix has no active-low P2 among its ports, and widening it would load the phase generator's P2 driver, which must not change.

## Fix

S4 sits in an isolated p-well tied to VOUT, in a deep n-well on VIN, so that its body follows its source. T1 stays at or above VOUT in both phases of both ratios once the capacitors are charged, so the drain junction is never forward biased in operation. The switch matrix must be drawn with that well when it is laid out.

## Figures after the fix

Ratio testbench at ss_m20C_1v62, VOUT 0.9 V, VIN 1.62 V, 20 ns pulse, cycles 16 to 24 (`signoff sim signoff/apusc.toml ratio_charge --schematic --corner ss_m20C_1v62 --at vref=0.9 --at cycles=24 --at settle=16`): 18.5 pC a cycle from VIN and 26.3 pC into VOUT, with a charging time constant of 51.6 ns. The 2:1 figures after the fix are in Run records, section 2:3 switch matrix.
