# Recorded biasdc runs

Both cases are the run.sp and biasdc.txt of `signoff sim signoff/mixif.toml biasdc --schematic` in a copy
of the tree, as written, one operating point each, with the kit's path in run.sp written as `$PDK_ROOT`.

| case | run | mirror_err_pct |
|---|---|---|
| typ | typ, no mismatch | 0.063 (ibias against idp1 + idp2) |
| typ_sample_34 | typ, mismatch sample 34 (seed 34), the largest of the 40 | 0.308 (idp1 against idp2) |
