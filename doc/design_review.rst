Design review cases held for the plan
=====================================

Cases from the second review of the plan (nothing simulated by the
reviewers) that held when checked against the plan and the project. Each
keeps a row in the project's own pending list (``signoff/pending``) until it
is closed.

Case 1: gain, passband and noise figure signed off on the schematic
-------------------------------------------------------------------

The specification binds gain at 900 MHz, the passband and the noise figure
as extracted, at every corner. The plan's ac and noise decks include the top
cell built from the hand-written cells, and nothing in the plan put the
extracted stage 1 into them, so the three rows could pass on schematic
figures whatever the drawn stage 1 does. The case holds: small layout
resistance or capacitance on tank 1 moves its pole and eats the spare
negative conductance at ss_hot.

Rule now in the ac and noise bench descriptions: once kt_stage1 is drawn,
``signoff/kowtune.toml`` carries its layout key with C-only extraction, so
each sign-off run extracts stage 1 afresh and runs ac and noise with the
extracted kt_stage1 in the chain at every corner, labelled extracted.
Until then the three rows are listed as not signed off on extraction
(``rows-on-extracted-stage1`` in ``signoff/pending``).
