# Note from the lead (11:35) — never commit this file
main moved: top layout + plates-only bank work, MiM-free valid/xo_boost (MOS caps), MC benches (make mc), views pin test. Run git merge main at a convenient step.
