Extracted ring ran at 37.6 MHz at the slow corner
=================================================

Seen
  ``signoff sim signoff/ring.toml ring_alone --corner slow`` on the first drawn ring (2026-12-25):
  37.57 MHz against the row's 40 to 60 MHz, with 40.57 MHz at typ and 40.89 MHz at fast. The bench
  printed 20.1 to 24.5 fF of extracted wiring on the stage nodes s0 to s4, where the schematic had
  estimated 3 fF each.

Cause
  Each stage node ran about 32 um on Metal3 from its switches to the capacitor landing, 0.21 um
  under the gate band (which carries the next stage's input and nbias) and 0.3 um beside the rail
  track. Coupling to the band also acts as Miller capacitance from the stage's own input. Magic
  extracts about 1.8 fF on a lone cap_cmim top plate as well, which no layout change removes.

Fix
  The long run to the landing moved to Metal5, which starts on each node's own link line, and
  the node track now sits 0.57 um below the gate band and 0.6 um above the rail. The rows were
  folded as s4, s0, s3, s1, s2 from the bottom, so that s4 sits next to the clock inverters it
  drives and no ring link spans more than two rows. The same bench then printed 13.4 to 17.1 fF
  and 40.69 MHz at slow; the figures at each corner are in the README.
