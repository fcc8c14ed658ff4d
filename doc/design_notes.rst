===========================
rivet-sampler design notes
===========================

Each note records a design failure met while building the macro, with its
cause and its fix. The run that showed it is named in each note.

1 CDAC
======

1.1 Bottom-plate settling of the MSB
------------------------------------

With bit 9 driven by a 6u/12u inverter and a minimum-size input inverter,
a bench of the array alone at ss, 105 C, VDD 1.08 V (bit 9 falling while
bit 8 rises) left the top plate 0.56 mV from its final value 4.9 ns after
the edge. The comparison starts about 5 ns after the edge, so half an LSB
was still moving. The cause was the plate inverter's on-resistance against
the 1.05 pF that bit 9 sees, and the slow gate edge from the minimum input
inverter. Doubling the plate inverters of bits 9 to 7 and sizing the input
inverters at a tenth of them brought the residue to 7 uV at 4 ns.

1.2 VCM network against comparator kickback
-------------------------------------------

The comparator's kick of 12 to 15 fC on each input returns at reset, but it
left the VCM node of 3 to 4 pF behind 25 kOhm moving by up to 0.3 mV over
four decisions, while the top plate (4.2 pF, floating) followed its own kick
exactly. The comparator bench run for the first cut showed an input error
of -0.6 mV at the moment the latch fires, drifting from one decision to the
next. The cause was the mismatch of the two input networks. The divider
units were lengthened from 5.2 kOhm to 51 kOhm, so VCM is 4 pF behind about
250 kOhm and looks like the top plate. The comparator bench with VCM as
4.1 pF behind 250 kOhm kept the error within 0.05 mV. The divider draws
1 uA from VREF.

2 Comparator
============

2.1 State-dependent latch load
------------------------------

A NAND output latch loaded the regeneration nodes differently in its two
states, which acted as a memory of the last decision, so alternating
0.1 mV inputs were decided wrongly. An inverter on each regeneration node
now feeds a NOR latch, so the load does not depend on the stored state.

2.2 Noise too high
------------------

The first cut integrated for only about 0.1 ns and gave 0.62 mV rms. A
97 fF cap_cmim on each integration node and a 6 um tail that limits the
current lengthened the integration and brought the estimate to 0.18 mV at
27 C.

2.3 Kick that did not return
----------------------------

With a floating tail, the tail node was left in a different state after
each reset, and the offset drifted by 0.5 mV per decision. A reset PMOS on
the tail returns the top plate to within 1 uV.

2.4 Kick charge
---------------

The kick was 25 fC per decision. A 21 fF cap_cmim from each input to clk
cancels most of it (12 to 15 fC left), at the cost of a slower decision at
slow_cold (4.07 to 4.40 ns) from the extra load on the clock gate.

2.5 Decision time at slow_cold
------------------------------

A 16 um input pair took 5.02 ns at 0.1 mV at slow_cold, because the pair's
current limits speed there. A 24 um pair takes 4.40 ns.

3 Level shifter
===============

3.1 Current ratio at the weak crossing
--------------------------------------

With a 4 um pull-down the pull-down to pull-up current ratio at ss, -40 C,
VDD 1.08 V and VDDH 3.6 V was 2.35. A 9 um pull-down gives 3.26.

3.2 Fall time at slow_hot
-------------------------

An L = 1 um cross-coupled PMOS was too weak, and the fall at slow_hot took
1.77 ns. L = 0.7 um and balanced output inverters give 1.46 ns.

4 Sampling switch
=================

4.1 On-resistance at slow_hot
-----------------------------

A 22 um NMOS switch had 158 Ohm at slow_hot, so Ron Ct was 0.65 ns. A 30 um
switch has 116 Ohm there.

4.2 Pedestal
------------

Without a dummy the pedestal was -28.7 mV. A half-size dummy on onb reached
only -14 mV, because onb rises before on falls and the driver refilled the
dummy's channel. An inverter inside the cell that delays the dummy gate,
and a dummy of two thirds of the switch (most of the switch charge goes to
the 4.25 pF array, not to the driver), give -2.0 to +2.5 mV over the
corners. A PMOS dummy added -2 mV and was removed, because the PMOS switch
is off over the whole range at slow_cold (its body sits at VDDH).
