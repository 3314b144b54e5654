Design failures
===============

Each entry is a failure found in simulation while the first cut was designed, with its cause and its fix. Unless an entry says otherwise, the figures come from the schematic, from operating-point, loop-gain and gm-sweep decks run by hand on the kit's ngspice models during design; those scratch decks are not kept, and the benches in ``benches/`` now cover the same figures.

Output quiescent current three times too high
---------------------------------------------

The first class-AB stacks copied the output transistors by current density. At tt in low mode the output pair drew 34 uA instead of 10 uA and the supply current was 52 uA. The output transistors are short (0.13 and 0.18 um) and see about 0.6 V of V_DS against the 0.3 V of a diode-connected copy, so they conduct more at the same V_GS. The stack transistors are now sized in simulation for the wanted current in each mode.

Mode segments that were not copies of their reference
------------------------------------------------------

The bias masters first used one 9 um finger for the fast-mode segment against a 3 um reference diode. The kit's narrow-width effect made the fast-mode tail 47.8 uA instead of 30 uA. Every master is now built from identical 1 um fingers at L = 4 um.

Top of the summing stage collapsed in fast mode
-----------------------------------------------

The cascode gates came from self-cascode diodes sized for low mode. At ten times the current the self-cascode's lower transistor went deep into triode, VCP fell to 0.11 V, both top cascodes entered triode and the follower read -92 mV of offset at VCM = 1.15 V in fast mode. Each self-cascode now gets a fast-mode segment beside its lower transistor, switched at its gate, so the fold device's V_DS goes from about 0.13 V in low mode to 0.17 V in fast mode.

nMOS tail mirror gave too much current near VDD
-----------------------------------------------

With a 60/1 um mirror the nMOS pair received 1.8 times the pMOS pair's tail at VCM = VDD, and the summed input gm varied by 78% across the common mode. The mirror runs in weak inversion, where drain-induced barrier lowering turns the 0.3 to 0.9 V of extra V_DS at its output into extra current. The mirror is now L = 4 um, and its output is 4/5 of its diode, which brings the gm variation to 16% at tt.

Phase margin in fast mode
-------------------------

With the plan's 2.5 pF of Miller capacitance in fast mode the phase margin was 48.6 degrees at tt. Fast mode now has 4.0 pF (2.0 pF a side) and low mode adds 0.25 pF a side.

Output window at the hot corners
--------------------------------

At ff_hot in low mode the full-width output pMOS had only 0.21 V of V_SG at 19 uA, less than the fold device and cascode above GP need, and the DC gain fell to 52 dB. The output pair now has a small low-mode part and fast-mode segments switched at their gates, with matching segments in the class-AB stacks, so the low-mode part runs at several times the density. The low-mode pMOS is 0.26 um long for output resistance. The bottom cascodes are 2 um long for the same reason.

Bottom mirror starved at ff_hot
-------------------------------

The summing stage first had its mirror at the bottom in nMOS, with the low-voltage cascode connection (gates on the left cascode's drain). At ff_hot the mirror's V_GS fell to 0.07 V in low mode, below its own V_DS plus the cascode's, its left half went into triode and the follower carried 25 mV of offset. Low-mode segments in the mirror helped low mode, but fast mode still showed 4 mV at ff_hot. The mirror is now at the top in pMOS, whose threshold stays near 0.26 V at ff_hot, and the bottom holds fixed nMOS sinks from VBN.

Top mirror pole
---------------

The first pMOS top mirror was 256/2 um, with about 1000 um2 of gate on one node. Its pole fell near the fast-mode crossover and the phase margin dropped to 52.5 degrees at tt in fast mode. The mirror is now 96/0.75 um with the same W/L, and the fast-mode phase margin is back above 60 degrees.

nMOS pair at the top rail (partly open)
---------------------------------------

At VCM = VDD the nMOS pair carries the whole tail, and its drains sit one top-mirror V_SD below VDD while its sources sit one V_GS below the input. At ss_hot and ff_hot the long-channel nMOS threshold is near 0.1 V. With 120/2 um devices the pair's V_DS fell to 49 mV (ss_hot) and 28 mV (ff_hot), well under 4 UT, its drain conductance took about a third of its signal, and the gm bench read 27% of gm variation at ff_hot against 20%.

Three changes were tried (schematic; gm variation from the gm bench, the rest as noted):

1. A 3/4 tail mirror instead of 4/5 left ff_hot at 28.0% and moved ss_cold from 18.7% to 23.5%, so it was taken back.
2. A 60/2 um nMOS pair (twice the density, half the area) raised its V_DS at VCM = VDD to 47 mV at ff_hot and brought the gm variation to 14.9% there, but its lower gm in fast mode left ugb_fast at 8.0 MHz at ss_hot in the loop-gain deck used during design.
3. The same pair with the tail back at 400/1 um (36 uA in fast mode at tt) gives 8.7 MHz at ss_hot and a gain margin of at least 11.5 dB on the loop bench, and gm variation of at most 17% over the four corners. The offset sigma at tt went from 0.97 mV to 0.95 mV over the same 40 seeds (offset bench). This is the design as it stands.

The gm rows are met, but the pair still has less than 4 UT of V_DS at the top rail at ss_hot and ff_hot (pair_rail_n), which stays on the pending list.
