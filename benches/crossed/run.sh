#!/usr/bin/env bash
# ==============================================================================
# run.sh - block benches at the crossed corners
# ==============================================================================

set -u

CONFIG=benches/crossed/crossed.toml
LOGS=${LOGS:-build/crossed}
JOBS=${JOBS:-2}
BENCHES=${BENCHES:-"blk_pad_esd blk_decap decoder blk_gray_decoder blk_bias blk_level_shifter blk_clock_rx_cml blk_clock_rx_cmos blk_serialiser_cml blk_serialiser_cmos blk_level_comparator blk_output_stage"}
CORNERS=${CORNERS:-"ss_cold_high ff_hot_low ss_fast_passives ff_slow_passives ff_cold_low"}

# ------------------------------------------------------------------------------
# Figures shown per bench
# ------------------------------------------------------------------------------

figures_of() {
  case $1 in
    blk_pad_esd)          echo "pad_cap_ff_2v0_1ghz pad_cap_ff_2v5_1ghz pad_leak_na_2v5" ;;
    blk_decap)            echo "resonance_mhz resonance_q z_peak_ohm bounce_step_mv bounce_square_mvpp" ;;
    decoder)              echo "cells_per_level_step_max cells_per_level_step_min level_map_errors" ;;
    blk_gray_decoder)     echo "delay_max_ps delay_spread_ps extra_crossings swing_t1_v supply_current_ma vce_max_v vbc_forward_peak_v tail_vds_min_v" ;;
    blk_bias)             echo "npn_unit_ua_100 nmos_unit_ua_100 bias_vcc_ma off_vce_qref off_vce_qfol off_vce_tail on_vce_qref on_vce_qfol on_vbc_qfol on_vsd_pref droop_peak_mv" ;;
    blk_level_shifter)    echo "swing delay_rise delay_fall current_ma oxide off_oxide" ;;
    blk_clock_rx_cml)     echo "duty_c5_pct duty_c2g5_pct duty_c1g25_pct swing_c5_v receiver_current_ma vce_max_v vbc_forward_peak_v tail_vds_min_v" ;;
    blk_clock_rx_cmos)    echo "duty_c625 duty_c312 duty_c312_logic duty_c625_b duty_c312_b current_ma" ;;
    blk_serialiser_cml)   echo "order_errors symbols_checked swing_ev_v supply_current_ma vce_max_v vbc_forward_peak_v tail_vds_min_v setup_ps hold_ps phase_early_errors phase_late_errors" ;;
    blk_serialiser_cmos)  echo "errors symbols_checked tq_rise_max tq_fall_max d_after_ck312m ser_current_ma worst_thin_oxide" ;;
    blk_level_comparator) echo "offset_normal_mv offset_chopped_mv ladder_unit_mv ladder_step_min_pct decision_time_ns pad_load_ff supply_current_ma worst_hbt_vce_v worst_hbt_vbc_forward_v worst_hbt_vbe_reverse_v worst_thin_oxide_v bias_off_worst_hbt_vce_v bias_off_worst_thin_oxide_v" ;;
    blk_output_stage)     echo "main1_ma outer_swing_vppd deemphasis_code7_db vcc_current_code_spread_pct vcc_current_data_spread_pct pad_symbol_errors symbols_checked main_source_vds_v main_source_vdsat_v pad_low_tap7_v worst_hbt_vce_v worst_hbt_vbc_forward_v worst_hbt_vbe_reverse_v worst_thin_oxide_v" ;;
  esac
}

# name=value for each figure that the run printed, else name=missing
show_figures() {
  local bench=$1 corner=$2 name value line
  local log=build/signoff/crossed_${bench}_${corner}/spec/$bench/$corner/run.log
  [ -f "$log" ] || log=${log%run.log}command.log
  for name in $(figures_of "$bench"); do
    value=missing
    if [ -f "$log" ]; then
      line=$(grep -m1 -E "^$name += " "$log")
      [ -n "$line" ] && value=$(echo "$line" | awk '{ printf "%.4g", $3 }')
    fi
    printf ' %s=%s' "$name" "$value"
  done
}

summary() {
  local bench corner
  echo "== crossed corners, $CONFIG"
  for bench in $BENCHES; do
    for corner in $CORNERS; do
      if [ -f "$LOGS/${bench}_${corner}.summary" ]; then
        printf '%s' "$(awk '{ printf "%-22s %-18s %-10s %6s", $1, $2, $3, $4 }' "$LOGS/${bench}_${corner}.summary")"
        show_figures "$bench" "$corner"
        echo
      else
        printf '%-22s %-18s %-10s\n' "$bench" "$corner" "not-run"
      fi
    done
  done
}

# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

run_one() {
  local bench=$1 corner=$2
  local log=$LOGS/${bench}_${corner}.log
  local start status seconds verdict

  start=$(date +%s)
  signoff sim "$CONFIG" "$bench" --corner "$corner" \
    --out "build/signoff/crossed_${bench}_${corner}" > "$log" 2>&1
  status=$?
  seconds=$(( $(date +%s) - start ))

  # A run that printed nothing for its bench is an error, whatever the status.
  if [ "$status" -eq 0 ] && grep -q "^$bench $corner:" "$log"; then
    verdict=ran
  else
    verdict="error($status)"
  fi
  printf '%-22s %-18s %-10s %6ss\n' "$bench" "$corner" "$verdict" "$seconds" \
    | tee "$LOGS/${bench}_${corner}.summary"
}
export -f run_one
export CONFIG LOGS

# ------------------------------------------------------------------------------
# All runs, longest bench last
# ------------------------------------------------------------------------------

mkdir -p "$LOGS"
if [ "${1:-}" != "summary" ]; then
  for bench in $BENCHES; do
    for corner in $CORNERS; do
      echo "$bench $corner"
    done
  done | xargs -P "$JOBS" -L 1 bash -c 'run_one "$0" "$1"' > /dev/null
fi
summary | tee "$LOGS/summary.txt"
