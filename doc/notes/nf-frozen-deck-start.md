# nf bench at ff_cold: the frozen deck's operating point

Failure. After the TIA's input pair was widened to 640 um, the clean-clone CI run of 6d58793 (2026-12-24) gave no nf figure at ff_cold: the frozen_180 `.noise` deck stopped on a singular matrix at outip while it found its operating point.

Cause. The frozen and TIA decks started the TIAs' signal nodes near vcm but left the reference diode (ibias) and vcm to the solver. The IF load deck had met the same warning under mismatch and was mended by a start for both.

Fix. The decks' .nodeset now also sets ibias to 0.6 V and vcm to 0.65 V (megrim/nf.py). `signoff sim signoff/megrim_quad.toml nf --corner ff_cold --samples 0` then gave 8.04 dB at 2 MHz and 7.78 dB at 8 MHz (2026-12-24, extracted core, estimate), and the clean-clone CI run of c5f22ae met the row at every corner. The same start is the first thing to try for the iip3 deck's refused draws (doc/notes/iip2-draws-operating-point.md).
