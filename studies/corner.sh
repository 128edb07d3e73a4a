# Model include for one corner of the kit's combined library, as the sign-off builds it.
# Sourced by the study scripts; needs $combined.

corner_file() {
  local fet=$1 res=$2 cap=$3 temp=$4 file=$5
  {
    echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    for part in "parameters_fet_$fet" "parameters_res_$res" "parameters_cap_$cap" models_global models_fet \
                models_bjt models_diodes models_resistors models_capacitors; do
      echo ".include $combined/continuous/$part.spice"
    done
    local rescap="res_${res/nom/typical}__cap_${cap/nom/typical}"
    echo ".include $combined/corners/$fet.spice"
    echo ".include $combined/corners/$fet/specialized_cells.spice"
    echo ".include $combined/rescap/$rescap.spice"
    echo ".include $combined/rescap/${rescap}__lin.spice"
    echo ".temp $temp"
  } > "$file"
}
