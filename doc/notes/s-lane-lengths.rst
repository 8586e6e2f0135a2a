S3 and S4 carried more wire than S1 and S2
==========================================

The S3 and S4 lanes continue past the main switch rows to the lower rows, where their pair's
switches sit, so once the stubs were shortened the extracted S3 and S4 carried 48.5 fF against
39.9 fF on S1 and S2. All four lanes now run from the top of the array to the lowest S row, the
S1 and S2 lanes shielded by met3 where they pass over the lower rows, and the S row segments of
both pairs reach out to the outer lanes. The four S nodes now agree within 0.8 %, and each pair
within 0.006 fF (s_nodes bench, extracted dac_core).
