# Faults of the layout script met while drawing

## 1 Faults in the drawing

Each was found by `signoff run signoff/ota.toml --only drc,lvs` or by a connectivity check of the
GDS, and fixed in layout/ota.py.

1. Every port on one net. The pmos PCell draws some Metal1 and GatPoly shapes twice, so counting
   its Metal1 strips gave the sources and drains the wrong parity; the source bar also took the
   row's offset twice. Fix: the strips are read as a set, and the bars are placed from the moved
   strips alone.
2. Spines of supplies and signals overlapping: a supply's wider pitch was added to an index, not to
   a running edge. Fix: a running edge.
3. Cc's top plate open: the PCell's TopMetal1 plate starts above the MIM's edge by a margin that
   grows with the size, and the arm down to the TopVia1 island stopped short of it. The arm also
   met MIM.e and TM1.b where it was narrower than the plate. Fix: the arm is the plate's full width
   and reaches 1 um into it.
4. A single rhigh segment has both terminals on one strip, so both lanes rose in one column and
   shorted. Fix: the two terminals' lanes leave on either side of their strip.
5. The Metal1 of an rhigh end is 0.26 um high (V1.c1): vias are placed at the PCell's contact
   centres, with a pad of their own.
6. Two lanes of one net, one from the row below and one from the row above, met their track
   0.28 um apart in the mirrored drawing (M3.b, and V3.b with vias 0.09 um apart). Fix: such lanes
   are joined at the track by a short Metal3 bridge and share one via.
7. A clock that reached one channel only got a spine 0.4 um long on the edge (M3.d). Fix: a clock
   or supply climbs an edge only when it reaches two channels or more.

## 2 Two drawings at once break each other
- Seen: in a `signoff run signoff/furrow-slew.toml --release` on the working tree after 844bebf, the
  fault cc_half's build (`make layout` in its copy) failed with FileNotFoundError in the kit's
  sg13g2_pycell_lib/__init__.py, line 244, while the fault boost_loop_unbroken drew its own copy
  at the same time; in the CI run of 2de6557 the two builds had not met.
- Cause: the kit's PCell library writes each preprocessed PCell module to the temporary folder under
  a fixed name ({module}_pre.py), loads it and removes it, so a second KLayout started at the same
  time finds its file removed.
- Fix: the Makefile gives each KLayout run its own temporary folder (TMPDIR from mktemp -d). Three
  `make layout` at once in three copies then all drew the core.
