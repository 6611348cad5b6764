* Transient options of the decks whose circuit holds the search's event-driven XSPICE gates (chain_icore,
* chain_main, chain_strong_search, chain_strong_main):
* the transient truncation tolerance: ngspice lowers it from 7 to 1 when XSPICE devices (the search's
* event-driven gates) are present; the gates' events set their own breakpoints, and 7, SPICE's default,
* serves the analog circuit (docs/design-notes.md, "CI time")
.option xtrtol=7
* KLU, ngspice's other sparse solver: the chain's whole circuit ran 20 us in 140 s against 191 s beside it
* with the default one, VRECT equal to 5 digits (by hand, tt, 2026-12-23 09:30)
.options klu
