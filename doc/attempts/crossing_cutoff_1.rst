Cutoff at the temperature crossings: attempt 1
==============================================

Rows: crossing_cutoff_ss_hot and crossing_cutoff_ff_cold of signoff/junco.toml
(limit: the cutoff error, the magnitude of f-3dB - 10 MHz over 10 MHz,
at most 5 % after the code is chosen).

State: commit 87066b7, junco_ota on the schematic.

Change: the transconductor's main pair at W/L = 120, the tail given its
headroom at every corner, the replica tails held at the main tail's VDS and
N re-centred near 2, so that Gm no longer falls at the slow, hot end by the
tail's loss of headroom.

Runs::

    signoff sim signoff/junco.toml cutoff --corner ss --at temp=85
    signoff sim signoff/junco.toml cutoff --corner ff --at temp=-20 --at vdd=1.62

No cell had a layout key at that state, so both runs are on the schematic.

Figures: code 0 at ss and 85 C from -9.4 % (the first cut) to -7.1 %;
code 15 at ff, -20 C and 1.62 V at +3.2 %.

Result: the ss crossing is still missed. The spread that remains comes from
the resistor's temperature coefficient, which the replica passes into Gm
(Gm follows 1/R), and from the capacitor's corner spread.
