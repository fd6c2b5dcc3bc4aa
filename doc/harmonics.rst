Harmonics and common mode
-------------------------

The two class-E halves of huncasc switch half an RF period apart, each into one output. Their
odd harmonics are in antiphase like the fundamental and appear between OUTP and OUTN, while their
even harmonics are in phase and appear as a common mode on both pins. The 50 ohm differential load
carries no common-mode current, and the 20 fF of pad a side hardly any, so nothing terminates the
4.8 GHz common mode. It stands on each output at 0.45 to 0.66 V, only 2.4 to 4.8 dB below that
output's fundamental, while H2 of the differential output is at least 50 dB below the carrier.

=======  =========  =========  =========  ===============  ===============
Corner   H2         H3         H3         2f0 common mode  2f0 common mode
=======  =========  =========  =========  ===============  ===============
tt       -56.3 dBc  -40.2 dBc  -25.6 dBm  0.552 V          -3.8 dBc
ss_cold  -61.1 dBc  -42.0 dBc  -27.8 dBm  0.474 V          -4.8 dBc
ss_hot   -60.1 dBc  -42.2 dBc  -28.7 dBm  0.445 V          -4.5 dBc
ff_hot   -50.1 dBc  -37.3 dBc  -22.6 dBm  0.659 V          -2.4 dBc
=======  =========  =========  =========  ===============  ===============

These come from the peak testbench at A = 1, run at each corner with
``signoff sim signoff/huncasc.toml peak --corner CORNER --samples 0`` on commit 66edad9, with the
extracted core and the other blocks from their schematics. They are taken over the same 16 RF
cycles before 24 ns as the output power row. H2 and H3 are those of OUTP - OUTN against its
fundamental, and H3 in dBm is its power into the 50 ohm load. The common mode is the 4.8 GHz
amplitude of (OUTP + OUTN) / 2, and in dBc it is compared with the larger of the two outputs'
fundamentals (0.75 to 0.87 V).

What the load must reject
~~~~~~~~~~~~~~~~~~~~~~~~~

The balun and output filter that follow OUTP and OUTN must take care of two things. The balun must
reject the 4.8 GHz common mode, which is nearly as large as the fundamental on each pin. The filter
must reject H3, which leaves the IP 37.3 dB below the carrier (-22.6 dBm) at ff_hot, and H2, which
is 50.1 dB below it there.

A load that does not reject the common mode shows what is at stake. In the split-load case the
50 ohm is split into 25 ohm from each output to ground. The differential signal sees the same
50 ohm, but the common mode now has 12.5 ohm to ground. ``make split`` runs it outside CI as the
peak testbench with its differential resistor opened and the two 25 ohm resistors added (bench
peak_split of ``benches/split/huncasc_split.toml``, at ff_hot and tt, on commit 66edad9).

======================================  ==============  ==============  ==============  ==============
Figure                                  ff_hot, 50 ohm  ff_hot, split   tt, 50 ohm      tt, split
======================================  ==============  ==============  ==============  ==============
Output power at the fundamental         14.72 dBm       14.62 dBm       14.58 dBm       14.56 dBm
Power-added efficiency                  29.1 %          27.6 %          31.5 %          31.0 %
DC power, all supplies                  101.4 mW        104.3 mW        90.4 mW         91.7 mW
Largest cascode drain-to-gate voltage   4.19 V          4.30 V          3.70 V          3.83 V
H3 of the differential output           -37.3 dBc       -36.4 dBc       -40.2 dBc       -39.4 dBc
H3 power into the load                  -22.6 dBm       -21.8 dBm       -25.6 dBm       -24.9 dBm
2f0 common mode on each output          0.659 V         0.177 V         0.552 V         0.127 V
2f0 common-mode power into the load     none            1.0 dBm         none            -1.9 dBm
======================================  ==============  ==============  ==============  ==============

At ff_hot 1.0 dBm of 4.8 GHz goes into the split load, only 13.6 dB below the carrier. The supplies
deliver 2.9 mW more and the fundamental drops by 0.1 dB, so the efficiency falls by 1.5 points, and
the cascode's largest drain-to-gate voltage rises by 0.11 V. Were the split load an antenna fed
without a balun, this 1 dBm would be delivered to it at 2f0. The balun's common-mode rejection at
4.8 GHz, together with the filter's loss there, sets how much of it reaches the antenna.

The specification's limits on the cascode drain-to-gate voltage (5.0 V) and the switch
drain-source voltage (1.98 V) are held over the first 2 ns of a burst as well, where the cascode
reaches its highest voltage (4.57 V at ff_hot against 4.19 V over the last 16 cycles).
