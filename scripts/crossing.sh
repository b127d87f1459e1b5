#!/bin/bash
set -e
[ $# -ge 2 ] || { echo "usage: scripts/crossing.sh shifter|shifter3|nonoverlap|plate_buffer|logic|core ss_cold_hi|ff_hot_lo|ss_mim_hi [OUT]"; exit 2; }
deck=$1
crossing=$2
out=${3:-/tmp/crossing}
root=$(cd "$(dirname "$0")/.." && pwd)

# CROSSINGS
# The MIM stays at its corner's own end except in ss_mim_hi.
case $crossing in
ss_cold_hi) mos=mos_ss; cap=cap_bcs; dio=dio_ss; temp=-20; vdd=1.32; case_no=2 ;;
ff_hot_lo) mos=mos_ff; cap=cap_wcs; dio=dio_ff; temp=85; vdd=1.08; case_no=1 ;;
ss_mim_hi) mos=mos_ss; cap=cap_wcs; dio=dio_ss; temp=-20; vdd=1.08; case_no=2 ;;
*) echo "unknown crossing $crossing (ss_cold_hi, ff_hot_lo, ss_mim_hi)"; exit 2 ;;
esac

src=$root/benches/blocks/$deck.sp
[ -f "$src" ] || { echo "no deck $src"; exit 2; }
copy=$root/benches/blocks/.crossing_${deck}_$crossing.sp
mkdir -p "$out"
log=$out/${deck}_$crossing.log

# The shifters keep their case's timing and droop at the crossing's supply and temperature.
sed -e "s/^\.lib cornerMOSlv\.lib .*/.lib cornerMOSlv.lib $mos/" \
    -e "s/^\.lib cornerMOShv\.lib .*/.lib cornerMOShv.lib $mos/" \
    -e "s/^\.lib cornerCAP\.lib .*/.lib cornerCAP.lib $cap/" \
    -e "s/^\.lib cornerDIO\.lib .*/.lib cornerDIO.lib $dio/" \
    -e "s/^\.param case=.*/.param case=$case_no/" \
    -e "s/^\.param vdd=.*/.param vdd=$vdd/" \
    -e "s/^\.param temp_c=.*/.param temp_c=$temp/" \
    -e "/^\.temp /d" "$src" > "$copy"
# core.sp has no model lines of its own and runs on the extracted core
if [ "$deck" = core ]; then
    sed -i "1a .lib cornerMOSlv.lib $mos\n.lib cornerMOShv.lib $mos\n.lib cornerCAP.lib $cap\n.lib cornerDIO.lib $dio\n.include sg13g2_stdcell.spice\n.include ../../build/extracted/pump_core.spice\n.options method=gear reltol=1e-4" "$copy"
fi
case $deck in shifter|shifter3) ;; *) sed -i "1a .temp $temp" "$copy" ;; esac

init=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$init/.spiceinit"
echo 'set num_threads=1' >> "$init/.spiceinit"
cd "$root/benches/blocks"
status=0
PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$init ngspice -b "$(basename "$copy")" > "$log" 2>&1 || status=$?
rm -rf "$copy" "$init"
echo "$deck $crossing: $mos $cap $dio ${temp} C ${vdd} V, ngspice exit $status, log $log"
grep -E '^[a-z_0-9]+ += ' "$log" | grep -v ' at= ' || true
exit $status
