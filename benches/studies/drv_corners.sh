#!/bin/sh
# phase_drv's drv_skew bench at 17 corners on the schematic (doc/phase_drv.md, run S)
set -e
# the corners of signoff/mismatch_amp.limits.toml
CORNERS="tt_1v20
ss_wcs_1v08 ss_wcs_1v32 ss_bcs_1v08 ss_bcs_1v32
ff_wcs_1v08 ff_wcs_1v32 ff_bcs_1v08 ff_bcs_1v32
sf_wcs_1v08 sf_wcs_1v32 sf_bcs_1v08 sf_bcs_1v32
fs_wcs_1v08 fs_wcs_1v32 fs_bcs_1v08 fs_bcs_1v32"
# from the project root, after make netlist; three corners at a time
mkdir -p build/studies/drv
echo "$CORNERS" | tr ' ' '\n' | xargs -P 3 -I C sh -c \
  'OMP_NUM_THREADS=1 signoff sim signoff/mismatch_amp.toml drv_skew --corner C --schematic --out build/studies/drv/C > build/studies/drv/C.txt 2>&1'
grep -h "^drv_skew" build/studies/drv/*.txt
