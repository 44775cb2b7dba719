* ---------------------------------------------------------------------------
* drop_after_done.inc   shunt drop stepped from DONE's rise
* ---------------------------------------------------------------------------

* The drop is 50 mV until DONE, so a calibration that still sees SHN would
* trim the drop away. It steps to 0 mV from 2 us after DONE and to 100 mV
* from 9 us after DONE, with 1 us edges (settling row: under 0.9 us to
* 1 %). TIMER counts 1 V per us from DONE's rise; a deck that includes
* this reads each figure over one clock period from 2 us after an edge
* (DONE + 5 us to + 9 us, and + 12 us to + 16 us) and ends its record with
* `stop when v(timer) > 16.2`. SHP and SHNS are the deck's own nodes.
Btimer  0     TIMER I = 1u * (v(DONE) > 0.6 ? 1 : 0)
Ctimer  TIMER 0     1p
Rtimer  TIMER 0     100G
Bdrop   SHP   SHNS  V = 50m * (1 - max(0, min(1, v(TIMER) - 2))) + 100m * max(0, min(1, v(TIMER) - 9))
