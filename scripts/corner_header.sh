#!/bin/sh
# Corner model header for design benches
# usage: corner_header.sh tt|ss|ff|sf|fs|ss_caplow > header.spice
set -e
corner=$1
lib=$PDK_ROOT/sky130A/libs.tech/combined
process=$corner
case $corner in
  tt) rc=nom; rcfile=res_typical__cap_typical ;;
  ss) rc=high; rcfile=res_high__cap_high ;;
  ff) rc=low; rcfile=res_low__cap_low ;;
  sf|fs) rc=high; rcfile=res_high__cap_high ;;
  ss_caplow) process=ss; rc=low; rcfile=res_low__cap_low ;;
  *) echo "corner_header.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac
cat <<HDR
* $corner models ($process, resistors and capacitors $rc), continuous library
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $lib/continuous/parameters_fet_$process.spice
.include $lib/continuous/parameters_res_$rc.spice
.include $lib/continuous/parameters_cap_$rc.spice
.include $lib/continuous/models_global.spice
.include $lib/continuous/models_fet.spice
.include $lib/continuous/models_bjt.spice
.include $lib/continuous/models_diodes.spice
.include $lib/continuous/models_resistors.spice
.include $lib/continuous/models_capacitors.spice
.include $lib/corners/$process.spice
.include $lib/corners/$process/specialized_cells.spice
.include $lib/rescap/$rcfile.spice
.include $lib/rescap/${rcfile}__lin.spice
HDR
