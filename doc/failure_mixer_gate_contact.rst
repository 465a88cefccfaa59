.. ==========================================================================
.. failure_mixer_gate_contact.rst   Spare gate contacts under metal1 area
.. ==========================================================================

Spare gate contacts of the mixer quad failed DRC
================================================

1 Failure
---------

The first layout of the mixer passed LVS but failed DRC
(``signoff run signoff/mixer.toml --only drc,lvs,pex``). The kit's KLayout
deck reported 4 violations of m1.6 (metal1 area under 0.083 um^2) and Magic
12 of met1.6, all on the switches' gate contacts that face the middle of the
quad.

2 Cause
-------

By default the nfet_01v8 generator draws a gate contact at both ends of the
gate, each with a metal1 pad of 0.29 um x 0.23 um (0.067 um^2). Each switch
is wired from its outer contact only, so the inner pad stayed a lone island
below the minimum metal1 area.

3 Fix
-----

The top row is generated with ``botc 0`` and the bottom row with ``topc 0``,
so each switch has its gate contact on the outer side only. The device then
measures 5.26 um instead of 5.57 um between its ring centres, and the quad
was placed on that pitch. DRC is clean in both decks, and LVS still matches.
