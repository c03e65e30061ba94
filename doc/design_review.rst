Design review
=============

The plan of helm-current was reviewed before any circuit existed, by reading and hand
calculation, and again in a second round on the plan and the specification. Each finding below
held for the plan. The plan was corrected for each, and no limit of the specification was eased.
The run or test that shows each one closed is kept in ``doc/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - ss_cold: the amplifier's bias branch (NMOS diode with its source near mid-supply and its
       bulk at vss, PMOS diode with its well at vdd, and their current sources) needs 2.9 to
       3.2 V, so Iq collapses at 3.0 V.
     - high
     - M3 and M4 in their own n-wells tied to their sources; headroom written per branch with
       the real back-gate bias; the midpoint placed where the margins balance.
     - operating points of hc_amp at ss_cold; function and settle rows at ss_cold
   * - DR-2
     - Two bias currents meeting at the midpoint through a weak divider: 1 uA of imbalance moves
       X by about 80 mV and pushes a source into triode.
     - high
     - one series branch fed by one current source, its level set by a kit resistor; X may move
       20 mV at most.
     - run with one bias current offset by 5 %, at ss_cold and ff_hot
   * - DR-3
     - The zero-code budget had no term for the output mirrors' systematic errors; at tt it
       reached 1.02 LSB.
     - medium
     - eps_p within 0.25 % of eps_n; the term added to the zero-code budget.
     - transfer at tt (zero_sys figures); zero_low and zero_high rows
   * - DR-4
     - Mirror matching of 0.2 % needs 8 to 37 pF of gate, and settling then takes 360 to 590 ns
       at ss.
     - high
     - zero-code budget re-split (units 0.7 %, sink 0.12 %, mirrors 0.3 %); both mirror nodes
       budgeted with slew; Iq tabulated against offset and settling.
     - settle row at every corner; the Iq table in ``doc/amplifier.md``
   * - DR-5
     - Headroom checked only at quiescence: with cascoded output mirrors the PMOS side needs
       about 1.8 V where 1.5 to 1.7 V is left at ss_cold, codes 0 and 127.
     - high
     - headroom per code and per side, cascodes and the output swing included; cascodes only
       where the lines close.
     - operating points at codes 0, 64 and 127 at ss_cold
   * - DR-6
     - A model fitted to the same curve that it is compared with passes whatever it is.
     - high
     - parameters from block benches only; the whole-circuit sweep is used for the comparison
       alone.
     - model bench log; the planted model-moving fault (not built yet)
   * - DR-7
     - 30 samples of 256 fresh operating points and a fault rerunning a mismatch row overrun
       the CI time.
     - medium
     - two DC sweeps a sample with continuation; faults aimed at short benches; CI target 20 min.
     - CI's elapsed time, printed by ``.ci/run``
   * - DR-8
     - The slowest settling (slow devices, 85 C, 3.0 V) was not a locked corner, and the final
       value could come from an unsettled window end.
     - medium
     - ss_hot added; the final value from a DC point at the end code in the same deck.
     - settle row at ss_hot; the settling test whose window ends early
   * - DR-9
     - At 3.6 V the inverters and switch gates exceed the kit's 3.3 V gate rating.
     - low
     - those devices at L >= 0.6 um (NMOS) and 0.5 um (PMOS); the overstress stated in the
       datasheet.
     - device list in ``doc/review.md``
   * - R2-1
     - The plan left out the specification's own measurement of LU.b and the wide-metal spacing
       rules. A drawn mirror with an N+ area 25 um from a substrate tie, or a wide Metal2 line
       with 0.21 um beside it, would pass if the kit deck as run missed the rule.
     - high
     - a short script measures both rules, with the specification's figures, on the finished
       geometry of every drawn block, and ``make test`` fails on a violation or an unreadable
       layout.
     - not built yet: no block is drawn; listed in ``signoff/pending``
