Two-contact dummies broke the mcon spacing
==========================================

A dummy's two ends meet in a met1 strap behind the gate, and its one stub leaves from the contact
at the channel side. When the S1 and S2 share dummies were widened to 0.96 and 0.61 um, each
diffusion held only two contacts, 0.34 um apart, so the strap's mcon and the stub's mcon sat
0.17 um apart against the 0.19 um that ct.2 asks for (KLayout and Magic both flagged it). A
dummy with two contacts now starts its stub from the strap's mcon, and the layout stays clean
for any width the schematic gives.
