# ---------------------------------------------------------------------------
# commands.cmake
# Command-line tests of thxgen
# ---------------------------------------------------------------------------
set(project_dir ${CMAKE_CURRENT_SOURCE_DIR}/..)
set(cases ${project_dir}/tests/cases/generator)
set(cells ${project_dir}/cells)
set(outputs ${CMAKE_CURRENT_BINARY_DIR}/command_tests)

# An extra argument gives the LEF path
function(generator_test name cdl recipe expect message)
  set(lef_option)
  if(ARGC GREATER 5)
    set(lef_option -DLEF=${ARGV5})
  endif()
  add_test(NAME cli_${name}
    COMMAND ${CMAKE_COMMAND}
      -DGENERATOR=$<TARGET_FILE:thxgen> -DCDL=${cdl} -DRECIPE=${recipe}
      -DOUT=${outputs}/${name} -DEXPECT=${expect} -DMESSAGE=${message} ${lef_option}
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

# Schematic and recipe that disagree or cannot be a cell
set(inverter ${cells}/thx_inv_1.recipe)
generator_test(duplicate_device ${cases}/duplicate_device.cdl ${inverter} fail "device mn0 is defined twice")
generator_test(floating_gate ${cases}/floating_gate.cdl ${inverter} fail "gate net G of MN1 is floating")
generator_test(supply_short ${cases}/supply_short.cdl ${inverter} fail "device MN1 joins the supplies VDD and VSS")
generator_test(fractional_ng ${cases}/fractional_ng.cdl ${inverter} fail "MN0: ng=1.5 is not an integer")
generator_test(fractional_m ${cases}/fractional_m.cdl ${inverter} fail "MP0: m=1.5 is not an integer")
generator_test(nul_device ${cases}/nul_device.cdl ${inverter} fail "nul_device.cdl:3: name .* holds control byte 0x00")
generator_test(control_net ${cases}/control_net.cdl ${cases}/control_net.recipe fail
  "control_net.recipe:6: name .* holds control byte 0x01")
generator_test(pininfo_not_port ${cases}/pininfo_not_port.cdl ${inverter} fail "PININFO names Z, which is no port")
generator_test(pininfo_direction ${cases}/pininfo_direction.cdl ${inverter} fail
  "PININFO direction 'X' of A is not I, O or B")
generator_test(pininfo_swapped ${cases}/pininfo_swapped.cdl ${inverter} fail
  "PININFO gives A direction O but the recipe makes it an input")
generator_test(twin_mixed ${cells}/thx_inv_1.cdl ${cases}/twin_mixed.recipe fail
  "twin pair MN0/MP0 joins an NMOS and a PMOS")
generator_test(twin_twice ${cases}/trial_mux2.cdl ${cases}/twin_twice.recipe fail
  "device MN1 is named in twin pairs MN1/MN2 and MN1/MN3")
generator_test(port_twice ${cases}/port_twice.cdl ${inverter} fail "port A is listed twice on the .SUBCKT line")
generator_test(three_terminals ${cases}/three_terminals.cdl ${inverter} fail
  "device MN0 has 3 terminals before model 'sg13_hv_nmos', an M element needs four terminals")
generator_test(five_terminals ${cases}/five_terminals.cdl ${inverter} fail
  "device MP0 has 5 terminals before model 'sg13_hv_pmos', an M element needs four terminals")
generator_test(metre_width ${cases}/metre_width.cdl ${inverter} fail
  "'0.5' is 0.5 m, above the 1 mm limit.*unit suffix, such as u, is missing")

# Failures at the LEF, which must leave no GDS either
generator_test(semicolon_pin ${cases}/semicolon_pin.cdl ${cases}/semicolon_pin.recipe fail "invalid pin name")
generator_test(unwritable_lef ${cells}/thx_inv_1.cdl ${inverter} fail "cannot open .*absent/unwritable.lef.part"
  ${outputs}/absent/unwritable.lef)

# Same input, same bytes
foreach(cell thx_inv_1 thx_tap)
  add_test(NAME cli_same_bytes_${cell}
    COMMAND ${CMAKE_COMMAND}
      -DGENERATOR=$<TARGET_FILE:thxgen> -DCDL=${cells}/${cell}.cdl -DRECIPE=${cells}/${cell}.recipe
      -DOUT=${outputs}/same_${cell} -P ${CMAKE_CURRENT_SOURCE_DIR}/tests/same_bytes.cmake)
endforeach()
