Control logic
=============

kirlock_ctrl is not built yet. This page holds the rules it must keep, so that its bench can check them when it is written. It is SystemVerilog on sky130_fd_sc_hd, clocked by REFCLK at 100 MHz.

Clocking and reset
------------------

REFCLK exists only while the receiver runs, so rx_en is set asynchronously by reset and by WAKE. A reset with the receiver off must therefore start the receiver before anything waits on REFCLK. The receiver holds REFCLK low until its own clock has passed four edges, so the logic never sees a runt pulse. Retained codes are written only after 16 clean REFCLK cycles. FB, the comparators and WAKE enter through synchronisers. FB is counted on its falling edge in its own domain and read as Gray code, because its rising edge is aligned with REFCLK in lock.

Calibration
-----------

Calibration runs after reset and again after every register write that changes N. Lock is cleared and the pump is turned off before the search starts, so that 600, 800 and 1000 MHz are each reached from their own band search. The DAC holds VINT at mid-code, a 3-step binary search counts FB over 64 reference cycles after 16 cycles of settling, and the band is kept on the side that the ring's drift with heating moves toward mid-window. The chosen band is then counted over 256 cycles at VWL, mid-window and VWH. If the target lies outside those counts the neighbouring band is tried, and if neither holds it, cal_fail is set. The pump code is set from the FB-count slope at the lock code, which goes as Kvco / N.

Lock detection
--------------

Lock is asserted after two 16-cycle windows in which the FB count agrees with the reference within one, REF and FB edges agree within 0.5 ns at every reference edge of both windows, and both comparators read inside the window. A free-running ring a few percent off frequency passes the count test, so the phase test is what shows that the loop is closed. Lock drops on a larger count error, a phase error beyond 0.5 ns, or two out-of-window samples. The model's relock and temperature-ramp figures use the same rule. A counter in the FB domain clears lock and cp_en asynchronously when four FB edges pass with no reference edge, so that a lost reference leaves VCTRL held on C1.

Standby and wake
----------------

Standby freezes the window check, converts VCTRL by successive approximation through the DAC and the low comparator, keeps that code with the band and pump codes, then turns off the pump, vco, monitor and receiver. WAKE is latched in an asynchronously set flop that only a completed wake clears. The latch forces rx_en, and a standby entry that finds it set goes straight to the wake sequence, so that a WAKE pulse during the conversion is never lost. After 16 clean cycles the logic restores the codes, drives VINT to the stored code for 300 ns, releases the DAC and closes the loop. cp_en rises at wake rather than when the loop closes, because the pump's mirrors take about 0.6 to 0.8 us to reach their current.
