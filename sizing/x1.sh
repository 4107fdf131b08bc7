#!/usr/bin/env bash
# First-stage output conductance at three corners
set -euo pipefail
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
mkdir -p build/x1

# Each corner gives process, passives, temperature and supply.
for corner in "tt mos_tt res_typ cap_typ 27 1.2" "slow mos_ss res_wcs cap_wcs -40 1.08" \
              "fast_1v08 mos_ff res_bcs cap_bcs 95 1.08"; do
  set -- $corner
  echo "x1: $1"
  printf '.lib %s/cornerMOSlv.lib %s\n.lib %s/cornerRES.lib %s\n.lib %s/cornerCAP.lib %s\n.temp %s\n.param vdd=%s\n' \
    "$models" "$2" "$models" "$3" "$models" "$4" "$5" "$6" > build/x1/corner.sp
  cp sizing/.spiceinit .spiceinit
  if ! ngspice -b sizing/x1_op.sp > "build/x1/$1.log" 2>&1; then
    rm -f .spiceinit
    cat "build/x1/$1.log"
    exit 1
  fi
  rm -f .spiceinit

  # A missing figure means the run stopped early.
  for name in x1_v load_us share_us pair_us rest_us total_us gm1_us stage1_db; do
    grep -E "^$name = [-+0-9.eE]+$" "build/x1/$1.log" || { echo "x1: $name missing at $1" >&2; exit 1; }
  done
done
