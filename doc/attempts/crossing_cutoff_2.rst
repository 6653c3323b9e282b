Cutoff at the temperature crossings: attempt 2
==============================================

Rows: crossing_cutoff_ss_hot and crossing_cutoff_ff_cold of signoff/junco.toml
(limit: the cutoff error, the magnitude of f-3dB - 10 MHz over 10 MHz,
at most 5 % after the code is chosen).

State: commit 4727f82, junco_ota extracted inside the whole filter.

Change: the three capacitor banks re-centred on the extracted cell (bank
sides 11.05, 15.40 and 11.07 um, fixed units 7, 8 and 5), so that the
cutoff at tt, ss and ff lies within 2.0 % and the wider spread of the
extracted node capacitance is shared between both ends.

Runs::

    signoff sim signoff/junco.toml cutoff --corner tt,ss,ff
    signoff sim signoff/junco.toml cutoff --corner ss --at temp=85
    signoff sim signoff/junco.toml cutoff --corner ff --at temp=-20 --at vdd=1.62

Figures: cutoff_error 0.49, 1.97 and 1.90 % at tt, ss and ff, tuning_step
3.45, 3.48 and 3.35 %; code 0 at ss and 85 C reads 9.29 MHz (-7.1 %),
code 15 at ff, -20 C and 1.62 V reads 10.67 MHz (+6.7 %). Code 0 spans
9.29 MHz to 15.97 MHz over the two crossings, a ratio of 1.72.

Result: both crossings missed. Re-centring moves error from one end to the
other; it does not reduce the spread.
