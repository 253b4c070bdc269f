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
generator_test(sdtlat_1 ${cells}/thx_sdtlat_1.cdl ${cells}/thx_sdtlat_1.recipe pass "thx_sdtlat_1: 30 sites")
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

# Letter case, shorted channels and states
generator_test(case_net ${cases}/case_net.cdl ${inverter} fail
  "case_net.cdl:3: thx_inv_1: net y of MN0 differs from port Y only in letter case")
generator_test(shorted_channel ${cases}/shorted_channel.cdl ${inverter} fail
  "shorted_channel.cdl:5: thx_inv_1: device MN1 has its drain and source both on signal net Y")
generator_test(trial_decap ${cases}/trial_decap.cdl ${cases}/trial_decap.recipe pass "trial_decap: 3 sites")
generator_test(state_twice ${cells}/thx_inv_1.cdl ${cases}/state_twice.recipe fail
  "state_twice.recipe:6: thx_inv_1: state gives net A twice, as 0 and as 1")

# Input paths that are no readable file
generator_test(folder_cdl ${cases} ${inverter} fail "generator: the schematic of thx_inv_1 is a folder, not a file")
generator_test(folder_recipe ${cells}/thx_inv_1.cdl ${cases} fail "generator: the recipe is a folder, not a file")
generator_test(unreadable_cdl /proc/self/mem ${inverter} fail
  "/proc/self/mem: cannot read the schematic of thx_inv_1 \\(Input/output error\\)")
generator_test(unreadable_recipe ${cells}/thx_inv_1.cdl /proc/self/mem fail
  "/proc/self/mem: cannot read the recipe \\(Input/output error\\)")

# Names at and past the 128-byte limit
generator_test(limit_pin ${cases}/limit_pin.cdl ${cases}/limit_pin.recipe pass "limit_pin: 3 sites")
generator_test(long_pin ${cases}/long_pin.cdl ${cases}/long_pin.recipe fail
  "long_pin.recipe:4: long_pin: name 'AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA...' is 129 bytes long, past the limit of 128")
generator_test(long_net ${cases}/long_net.cdl ${cells}/thx_buf_2.recipe fail
  "long_net.cdl:3: thx_buf_2: name 'nnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnn...' is 129 bytes long, past the limit of 128")

# Gate lengths and widths just off the rules
generator_test(short_gate ${cases}/short_gate.cdl ${inverter} fail
  "short_gate.cdl:3: thx_inv_1: MN0: gate length 445 nm is below Gat.a3, 450 nm")
generator_test(offgrid_gate ${cases}/offgrid_gate.cdl ${inverter} fail
  "offgrid_gate.cdl:3: thx_inv_1: MN0: gate length 452 nm is off the 5 nm grid")
generator_test(narrow_finger ${cases}/narrow_finger.cdl ${inverter} fail
  "narrow_finger.cdl:3: thx_inv_1: MN0: width 295 nm is below 300 nm a finger")
generator_test(offgrid_width ${cases}/offgrid_width.cdl ${inverter} fail
  "offgrid_width.cdl:3: thx_inv_1: MN0: width 642 nm is off the 5 nm grid")
generator_test(too_wide ${cases}/too_wide.cdl ${inverter} fail
  "too_wide.cdl:3: thx_inv_1: MN0: width 49285 nm needs more than 64 fingers of 770 nm")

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
