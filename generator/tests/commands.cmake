# ---------------------------------------------------------------------------
# commands.cmake
# Command-line tests of thxgen
# ---------------------------------------------------------------------------
set(project_dir ${CMAKE_CURRENT_SOURCE_DIR}/..)
set(cases ${project_dir}/tests/cases/generator)
set(cells ${project_dir}/cells)
set(outputs ${CMAKE_CURRENT_BINARY_DIR}/command_tests)

function(generator_test name cdl recipe expect message)
  add_test(NAME cli_${name}
    COMMAND ${CMAKE_COMMAND}
      -DGENERATOR=$<TARGET_FILE:thxgen> -DCDL=${cdl} -DRECIPE=${recipe}
      -DOUT=${outputs}/${name} -DEXPECT=${expect} -DMESSAGE=${message}
      -P ${CMAKE_CURRENT_SOURCE_DIR}/tests/run_generator.cmake)
endfunction()

# Cells of the library
generator_test(inv_1 ${cells}/thx_inv_1.cdl ${cells}/thx_inv_1.recipe pass "thx_inv_1: 3 sites")
generator_test(tap ${cells}/thx_tap.cdl ${cells}/thx_tap.recipe pass "thx_tap: 2 sites")
generator_test(fill_1 ${cells}/thx_fill_1.cdl ${cells}/thx_fill_1.recipe pass "thx_fill_1: 1 sites")
generator_test(fill_2 ${cells}/thx_fill_2.cdl ${cells}/thx_fill_2.recipe pass "thx_fill_2: 2 sites")
generator_test(narrowest ${cells}/thx_inv_1.cdl ${cases}/narrowest.recipe pass "3 sites")
generator_test(folded ${cases}/wide_nmos.cdl ${cells}/thx_inv_1.recipe pass "thx_inv_1:")

# Trial cells that exercise series stacks, folding, split gates and Metal2
generator_test(trial_nand2 ${cases}/trial_nand2.cdl ${cases}/trial_nand2.recipe pass "trial_nand2: 5 sites")
generator_test(trial_nor2 ${cases}/trial_nor2.cdl ${cases}/trial_nor2.recipe pass "trial_nor2: 5 sites")
generator_test(trial_buf2 ${cases}/trial_buf2.cdl ${cases}/trial_buf2.recipe pass "trial_buf2: 7 sites")
generator_test(trial_mux2 ${cases}/trial_mux2.cdl ${cases}/trial_mux2.recipe pass "trial_mux2: 12 sites")

# Bad input
generator_test(garbled_cdl ${cases}/garbled.cdl ${cells}/thx_inv_1.recipe fail "'zero' is not a number")
generator_test(unended_cdl ${cases}/unended.cdl ${cells}/thx_inv_1.recipe fail "has no .ENDS")
generator_test(thin_oxide ${cases}/thin_oxide.cdl ${cells}/thx_inv_1.recipe fail "sg13_lv_nmos' is not a thick-oxide")
generator_test(missing_cdl ${cases}/absent.cdl ${cells}/thx_inv_1.recipe fail "absent.cdl: cannot open the schematic")
generator_test(missing_recipe ${cells}/thx_inv_1.cdl ${cases}/absent.recipe fail "absent.recipe: cannot open the recipe")
generator_test(unknown_net ${cells}/thx_inv_1.cdl ${cases}/unknown_net.recipe fail "keep-apart net QN9 is not a net")
generator_test(unknown_device ${cells}/thx_inv_1.cdl ${cases}/unknown_device.recipe fail "twin M7_9 is not a device")
generator_test(unknown_pin ${cells}/thx_inv_1.cdl ${cases}/unknown_pin.recipe fail "pin Z is not a port")
generator_test(unknown_key ${cells}/thx_inv_1.cdl ${cases}/unknown_key.recipe fail "unknown key 'colour'")
generator_test(long_gates ${cases}/long_gate_pair.cdl ${cases}/long_gate_pair.recipe pass "long_gate_pair: 12 sites")
generator_test(twins_unmet ${cases}/twins_unmet.cdl ${cases}/twins_unmet.recipe fail "twin pair MP1/MP2 has no ON transistor")
generator_test(sdtlat_1 ${cells}/thx_sdtlat_1.cdl ${cells}/thx_sdtlat_1.recipe pass "thx_sdtlat_1: 26 sites")
generator_test(too_narrow ${cells}/thx_inv_1.cdl ${cases}/too_narrow.recipe fail "width of 2 sites cannot be met, the placement needs 3")

# Same input, same bytes
foreach(cell thx_inv_1 thx_tap)
  add_test(NAME cli_same_bytes_${cell}
    COMMAND ${CMAKE_COMMAND}
      -DGENERATOR=$<TARGET_FILE:thxgen> -DCDL=${cells}/${cell}.cdl -DRECIPE=${cells}/${cell}.recipe
      -DOUT=${outputs}/same_${cell} -P ${CMAKE_CURRENT_SOURCE_DIR}/tests/same_bytes.cmake)
endforeach()
