Tail line leaks with PD high
============================

With PD high nbias sits at VSS, but the tail line's PMOS mirror copies the
off-state leakage of its nbias device fifteen times over. The driver alone
drew 2.8 uA at ff_hot with nbias at VSS, 2.0 uA of it through the line's
PMOS into its diode, against 0.16 uA for the driver before the strobe
(operating point of a scratch deck with the driver alone, nbias, en, win
and vbdrv at VSS).

Fix: en low opens the line's nbias device and pulls its PMOS gate to VDD.
The driver then draws 0.55 uA at ff_hot with PD high, and after en rises
the line is within 1% in 10 to 12 ns at tt, ss_hot, ss_cold_bcs and ff_hot,
ahead of the first window about 30 ns after EN.
