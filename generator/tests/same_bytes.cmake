# ---------------------------------------------------------------------------
# same_bytes.cmake
# Two builds of one cell give identical files
# ---------------------------------------------------------------------------
# Arguments: GENERATOR CDL RECIPE OUT
foreach(run first second)
  execute_process(
    COMMAND "${GENERATOR}" --cdl "${CDL}" --recipe "${RECIPE}" --gds "${OUT}.${run}.gds" --lef "${OUT}.${run}.lef"
    RESULT_VARIABLE status)
  if(NOT status EQUAL 0)
    message(FATAL_ERROR "thxgen failed on the ${run} run")
  endif()
endforeach()

foreach(kind gds lef)
  file(SHA256 "${OUT}.first.${kind}" first_hash)
  file(SHA256 "${OUT}.second.${kind}" second_hash)
  if(NOT first_hash STREQUAL second_hash)
    message(FATAL_ERROR "the ${kind} differs between two runs")
  endif()
endforeach()
