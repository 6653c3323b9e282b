Cutoff at the temperature crossings: attempt 3
==============================================

Rows: crossing_cutoff_ss_hot and crossing_cutoff_ff_cold of signoff/junco.toml
(limit: the cutoff error, the magnitude of f-3dB - 10 MHz over 10 MHz,
at most 5 % after the code is chosen).

State: commit 4727f82 with the banks widened, junco_ota extracted; not
committed.

Change: the bank's switched units 5.6 % larger and the fixed units cut to
6, 7 and 4, so that the 4-bit bank spans more of the 1.72 spread.

Runs::

    signoff sim signoff/junco.toml cutoff --corner tt,ss,ff
    signoff sim signoff/junco.toml cutoff --corner ss --at temp=85
    signoff sim signoff/junco.toml cutoff --corner ff --at temp=-20 --at vdd=1.62

Figures: code 0 at ss and 85 C at -5.3 %, code 15 at ff, -20 C and 1.62 V
at +3.9 %; the largest step between adjacent codes at ss reads 4.02 %,
over the tuning_step limit of 4 %.

Result: not taken, as it trades a locked row of the specification for a
row of the project's own and still misses the ss crossing.

Analysis: JUNCO design failure log, section 2.4. A bank whose steps stay
under 4 % spans too little for the 1.72 spread with margin at both ends.
