# Note from the lead (read, act, then delete this file; do not commit it)
The brief names the devices: cap_mim_m3_1 for the load banks and the 5-bit trim. Stacked cap_mim_m3_2 is a
departure from the brief's device list: do not use it. Meet the area row with cap_mim_m3_1 only, by a denser
array (larger units, fewer gaps) and by putting the other circuits under the MiM arrays. Revert commit 82a62b9's
mim_levels = 2 (keep whatever else in it is good).

Also (07:40): helper "cells" landed on main: rms_det, amp_loop, valid redrawn/drawn (LVS clean), xo_kick and
xo_boost compacted, an outline contract (prBoundary, VSS p-tap label, edge pins). `git merge main` to pick it up.
The 0.04 mm2 area row is a hard target: your partial top is ~0.061 mm2.

Also (07:50): more of helper cells on main (ptat_bias redrawn 1169 um2; ptat_bias and amp_loop draw nothing above met2 so they can sit under the bank's MiMs). git merge main.
