Noise estimate
==============

The converter regulates by comparing VOUT with VREF once a cycle, so any noise at the comparator's decision moves the firing threshold from cycle to cycle and adds to the output ripple. Two sources reach that decision: the reference feed, which is 10 kohm of res_high_po into the comparator's hold capacitor, and the comparator itself. ngspice has no periodic noise analysis and its devices are silent in transient, so the figures below are estimates from ``.noise`` at linear operating points chosen to stand for the clocked circuit. They are not taken from a simulation of the switching converter, and no transient in the project carries noise.

Reference feed
--------------

``benches/noise.sp`` feeds VREF as every other testbench does, through ``sky130_fd_pr__res_high_po_0p35`` of length 10.3 um onto the comparator, which holds the 40 pF MIM and the MOS capacitor under it. CK is held low, so the operating point is the comparator's reset. ``vref_noise_uv`` is the noise at the comparator's VREF pin, integrated from 1 Hz to 1 THz. The RC corner lies near 200 kHz, far below the comparator's bandwidth, so every decision samples the whole of it.

The kit's res_high_po model writes its resistance as an expression of the voltage across it, which ngspice can turn into a noiseless behavioural element. A one-off probe deck put the same 10 kohm on 40 pF and gave 10.17 uV rms, the same as a plain resistor and as the square root of kT/C, so the poly resistor does make thermal noise in ``.noise``. The model has no flicker term. The testbench refuses to print a figure if the reference noise comes out as zero.

Comparator
----------

A StrongARM has no DC state while it regenerates, so the estimate is made in the integration phase, before the latch conducts. The testbench first runs the comparator for four cycles, with VOUT 5 mV below and above VREF on alternate cycles, and takes the window of integration from its own waveforms:

==========================  =========================================================================
Quantity                    Definition
==========================  =========================================================================
Start                       CK_BD falls through half the supply, which releases X_FIRE and X_SKIP
End                         the mean of OUT_FIRE and OUT_SKIP reaches 0.1 V, where the latch conducts
``integration_ns``          end less start, T
``x_middle_v``              mean of X_FIRE and X_SKIP halfway through the window
``integration_gain``        X_FIRE less X_SKIP at the end, per volt of input, from the two cycles
==========================  =========================================================================

A copy of the comparator's tail switch and input pair, with the same devices and sizes, is then biased as in that window: the tail gate low, both gates at VREF and both drains held at ``x_middle_v``. ``.noise`` gives the difference of the two drain currents. The current noise is referred to the input through the pair's transconductance at 1 MHz, because the integrated charge carries the signal at that gain, and the feedthrough of the gate-drain capacitance would otherwise hide noise at high frequency. Integrating a current for T weights its spectrum by sinc squared of pi f T, a noise bandwidth of 1/(2T), and the weighted spectrum is integrated from 1 kHz to 100 GHz to give ``pair_noise_uv``.

The reset switches leave a sampled noise on X_FIRE and X_SKIP when they open. ``.noise`` in the reset state gives it as the differential noise of the two nodes from 1 Hz to 1 THz, and dividing by ``integration_gain`` refers it to the input as ``reset_noise_uv``. Both terms are summed as powers into ``comparator_noise_uv``. Since the comparator compares VOUT with VREF, ``total_noise_uv``, the power sum of the comparator and the reference terms, is the noise of the firing threshold referred to VOUT.

Note that the input pair's channel charge pulls X_FIRE and X_SKIP below ground when the tail turns on, to about -0.77 V at tt_27C_1v80, where the drain junctions clamp them. The window therefore starts with the integration nodes below ground, and ``x_middle_v`` is negative at tt and ff. The same movement partly overwrites the sample left by the reset switches, so the reset term is taken at full weight and is the less certain of the two.

The estimate leaves out the following:

- the latch's noise during regeneration and the reset of OUT_FIRE and OUT_SKIP
- flicker noise below 1 kHz, which moves as slowly as the offset and shows in the mean output
- the source of VREF ahead of the 10 kohm, and the noise on VOUT from the load and its decoupling
- supply, substrate and clock noise
- the comparator's offset, which is a mismatch figure (Comparator offset, section Results)

Results
-------

Run: testbench ``noise``, VREF 0.5 V, on the schematics of the comparator, the phase generator and the switch matrix. The last column is the same testbench at tt_27C_1v80 with VREF 0.7 V.

==========================================  ===========  ============  ===========  ==================
Figure                                      tt_27C_1v80  ss_m20C_1v62  ff_85C_1v98  tt_27C_1v80, 0.7 V
==========================================  ===========  ============  ===========  ==================
Integration window (ns)                     0.390        0.617         0.293        0.503
Integration nodes at mid-window (V)         -0.356       0.134         -0.531       -0.241
Integration gain                            2.02         1.25          1.86         2.06
Pair input density at 100 MHz (nV/rtHz)     11.5         13.0          11.7         13.5
Input pair and tail (uV rms)                417          373           489          429
Reset sample, referred to input (uV rms)    684          1009          826          670
Comparator, input-referred (uV rms)         801          1076          960          796
Reference at the comparator (uV rms)        7.6          6.8           8.6          7.4
Total referred to VOUT (uV rms)             801          1076          960          796
==========================================  ===========  ============  ===========  ==================

The comparator sets the total, and the reference feed adds nothing that can be seen. The worst case is ss_m20C_1v62 at about 1.1 mV rms, where the short gain of a slow, cold pair gives the reset sample more weight.

Against the ripple row
----------------------

The specification's ripple row allows 30 mV peak-to-peak at 0.5 V and 100 uA. Six sigma of the worst threshold noise is about 6.5 mV peak-to-peak. Added in full to the largest ripple that the noiseless converter runs give at the three corners (11.4 mV at ff_85C_1v98), it stays near 18 mV, so the estimate leaves the ripple row met with margin. The same sum lies above the 15 mV of the stretch row, which the noiseless runs meet, so the stretch row should be read with that margin in mind.

The comparator's own rows judge its decisions at 2 mV of overdrive on a noiseless transient. At ss_m20C_1v62, 2 mV is about 1.9 sigma of the estimated noise, so a few percent of those decisions can go the wrong way on silicon. In the loop such a decision fires or skips one cycle early or late and shows up in the ripple figure above.

Running the estimate
--------------------

You run the estimate at the three corners with::

    make noise

The target runs ``signoff sim`` on the noise testbench at tt_27C_1v80, ss_m20C_1v62 and ff_85C_1v98, prints every figure, and fails when a corner gives no ``total_noise_uv``. A corner whose integration window, gain or reference noise cannot be measured prints a line that starts with ``noise:`` and no figure. One corner takes under a minute.
