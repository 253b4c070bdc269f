# ---------------------------------------------------------------------------
# run_generator.cmake
# One thxgen run with its expected outcome
# ---------------------------------------------------------------------------
# Arguments: GENERATOR CDL RECIPE OUT EXPECT (pass or fail) MESSAGE (regex),
# LEF (OUT.lef when not given)
if(NOT LEF)
  set(LEF "${OUT}.lef")
endif()
file(REMOVE "${OUT}.gds" "${LEF}")
get_filename_component(out_folder "${OUT}" DIRECTORY)
file(MAKE_DIRECTORY "${out_folder}")

execute_process(
  COMMAND "${GENERATOR}" --cdl "${CDL}" --recipe "${RECIPE}" --gds "${OUT}.gds" --lef "${LEF}"
  RESULT_VARIABLE status
  OUTPUT_VARIABLE output
  ERROR_VARIABLE errors)
message("${output}${errors}")

if(EXPECT STREQUAL "fail")
  if(status EQUAL 0)
    message(FATAL_ERROR "thxgen passed where it must fail")
  endif()
  if(EXISTS "${OUT}.gds" OR EXISTS "${LEF}")
    message(FATAL_ERROR "thxgen failed but left a GDS or LEF behind")
  endif()
else()
  if(NOT status EQUAL 0)
    message(FATAL_ERROR "thxgen failed where it must pass")
  endif()
  if(NOT EXISTS "${OUT}.gds" OR NOT EXISTS "${LEF}")
    message(FATAL_ERROR "thxgen passed but wrote no GDS or LEF")
  endif()
endif()

if(NOT "${output}${errors}" MATCHES "${MESSAGE}")
  message(FATAL_ERROR "output does not name the cause (${MESSAGE})")
endif()
