# Kick on VBPC

## What failed

With twelve J sources and eight NMOS cascodes switching their drains between 0.45 V and 0.8 V at
1 MHz, VBPC moved by 10.2 mV at typical and VBNC by 3.2 mV. VBPC then had 1.4 pF and its diode MBP
ran at 0.34 uA.

## Cause

The cascodes' gate-drain capacitance, about 5 fF each, couples 19 fC into VBPC at every edge, and
MBP at 0.34 uA has about 150 kOhm, so the kick decays over 0.2 us.

## Fix

MBP runs at half of w*I_C (1.4 uA) from MBN, four times the first current, and VBPC has 5 pF. VBNC
has 3.8 pF. The kicks are now at most 0.23 mV on VBPJ, 4.5 mV on VBPC and 2.4 mV on VBNC at every
corner at 0 C and 85 C (`startup`). A kick on VBPC moves J only through the cascode's output
resistance.
