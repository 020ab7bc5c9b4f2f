Design notes
============

Each entry is a failure met while designing, with its cause and the fix that stands in the design now.

Board channel
-------------

- Symptom: with two dielectric branches the ladder's S21 error stayed near 0.03 around 110 MHz. Cause: too few poles for the loss tangent's spread. Fix: three dielectric and four skin branches per segment.
- Symptom: one unbounded least-squares fit ran for seven minutes. Cause: free element values wandered over decades. Fix: a bounded fit, plus or minus 5 on the log of each value, which takes about half a second.
- Symptom: the pulse test took 90 s. Cause: a full correlation over 15k samples to align the delay. Fix: the delay is searched over plus or minus 50 ps only.
- Note: the ladder's S11 stays near 0.03, because the far-end reflection of the real trace cannot come out of a matched lossless line; the pulse and loss checks are unaffected.

Pad-side blocks
---------------

- Symptom: the first termination measured 45.2 ohm at tt. Cause: poly legs too short once the heads were counted. Fix: legs of 2.25 um, giving 48.0 ohm.
- Symptom: the first write driver measured 36.4 and 37.5 ohm. Cause: output devices too wide. Fix: NMOS 54 um and PMOS 184 um with their series poly, giving 39.9 ohm each.
- Symptom: the first input stage gave only 3.7 dB of peaking at boost 3 with a gain of 1.04. Cause: low gm times load, an output pole at 1.4 GHz and the degeneration zero too high. Fix: 2.1 mA, a W = 40 pair, 545 ohm loads and boost capacitors of 0.43 and 0.88 pF, giving 8.0 dB.
- Symptom: a PMOS cut switch in the drain dropped 0.25 V. Cause: its on-resistance at a 1.2 V output level. Fix: an lvt NMOS cascode whose gate is the inverse of cal_short.
- Symptom: with only the tails switched off during calibration, 22 mV appeared between the outputs on every pad edge. Cause: the floating sources coupled each edge through the pair. Fix: the cascode also cuts the pair from the loads, leaving 0.13 mV.
- Symptom: a Vref step from code 63 to 0 took 123 ns at tt and 167 ns at ss. Cause: weak tap switches near 0.9 V and 3.3 kohm of string at tap 0. Fix: wider lvt tap switches and 2.0 pF of decap, giving 84 ns at ss.
- Symptom: the write driver deck printed a figure with no value. Cause: the second operating point replaced the plot that held the first vector. Fix: each figure is printed right after its own operating point.

Retimer
-------

- Symptom: a first retimer testbench ran for over ten CPU minutes. Cause: the whole standard-cell library was parsed every run, every node was saved and the step was 5 ps. Fix: only the cells in use, only the needed vectors, a 20 ps step; a case now takes about three minutes.

Lane simulation
---------------

- Symptom: a lane deck spent over two minutes in ngspice's subcircuit expansion before its first time point, and four Vref ladders alone took 23 s against 2.2 s for one. Cause: a subcircuit with parameters (the tap switch took its widths as parameters) is expanded once per instance, and the expansion grows with the square of the instances. Fix: every subcircuit of a block is plain, with fixed sizes; the Vref ladder's switch became two fixed subcircuits, and the expansion now takes about 6 s for the whole lane.
- Symptom: the lane's operating point took 36 s and 571 iterations with the default solver. Cause: 12,000 equations factored by SPARSE. Fix: the lane decks select KLU, which brings an iteration from 63 ms to 16 ms.
