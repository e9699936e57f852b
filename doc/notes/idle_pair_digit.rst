Idle pair's digit moved the nulled offset
=========================================

Pair B had its TRK pin tied low, so it never idled. In the nulling cycles it latched the comparators' decisions on the input at every rise of P2 and switched its references onto the summing nodes, which the tie switches were holding at VCMI. The hold capacitors then stored an output that depended on the input's first digit. The adc bench at slow read -2, -3 and +3 LSB at -131, -312 and +372 mV, the sign of each error following D1.

Pair B's TRK pin now takes TRK, so both pairs idle while the input is tracked, and the idle pair's digit gates neither its references nor its summing switches. The same three conversions at slow then read +1, 0 and +1 LSB (signoff sim signoff/ronta.toml adc --corner slow --at vin_mv=-131, -312 and 372, schematic).

The offset bench covers it. It nulls twice at zero input with a 5 mV imbalance on one input device, once with pair B latching +1 and once with -1, and prints the change of the nulled offset (row offset_digit_shift, within 0.25 mV at every corner). At slow the repaired stage reads 0.008 mV, and the stage with TRK tied low reads 7.47 mV. The planted fault pair_b_trk_low puts the tie back.
