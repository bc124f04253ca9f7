cmake_minimum_required(VERSION 3.20)

foreach(variable PROGRAM OUT CODE)
  if(NOT DEFINED ${variable})
    message(FATAL_ERROR "run_tool: ${variable} is not set")
  endif()
endforeach()

# ARGUMENTS AFTER --
set(arguments)
set(after FALSE)
math(EXPR last "${CMAKE_ARGC} - 1")
foreach(k RANGE 0 ${last})
  if(after)
    list(APPEND arguments "${CMAKE_ARGV${k}}")
  elseif(CMAKE_ARGV${k} STREQUAL "--")
    set(after TRUE)
  endif()
endforeach()
if(NOT after)
  message(FATAL_ERROR "run_tool: no -- before the arguments")
endif()

# RUN IN A CLEAN FOLDER
file(REMOVE_RECURSE "${OUT}")
file(MAKE_DIRECTORY "${OUT}")
execute_process(COMMAND "${PROGRAM}" ${arguments}
  RESULT_VARIABLE code OUTPUT_VARIABLE output ERROR_VARIABLE output TIMEOUT 120)
list(JOIN arguments " " shown)
get_filename_component(tool "${PROGRAM}" NAME)
message("${tool} ${shown}\n${output}")

# EXIT CODE
# A crash or a time-out gives text here, never the number
if(NOT "${code}" STREQUAL "${CODE}")
  message(FATAL_ERROR "run_tool: exit code ${code}, wanted ${CODE}")
endif()

# Each part of PARTS, split on |, must stand in TEXT
function(require_parts text parts what)
  string(REPLACE "|" ";" parts "${parts}")
  foreach(part IN LISTS parts)
    string(FIND "${text}" "${part}" at)
    if(at EQUAL -1)
      message(FATAL_ERROR "run_tool: ${what} does not hold '${part}'")
    endif()
  endforeach()
endfunction()

# MESSAGE
if(DEFINED SAYS)
  require_parts("${output}" "${SAYS}" "the output")
endif()

# FILES WRITTEN
if(DEFINED WRITES)
  set(wanted)
  if(NOT WRITES STREQUAL "none")
    string(REPLACE "," ";" cells "${WRITES}")
    foreach(cell IN LISTS cells)
      list(APPEND wanted "${cell}.gds")
    endforeach()
  endif()
  file(GLOB written RELATIVE "${OUT}" "${OUT}/*")
  list(SORT wanted)
  list(SORT written)
  if(NOT "${written}" STREQUAL "${wanted}")
    message(FATAL_ERROR "run_tool: wrote '${written}', wanted '${wanted}'")
  endif()
  # Each GDS begins with a HEADER record and holds its cell's name
  foreach(cell IN LISTS cells)
    file(READ "${OUT}/${cell}.gds" header LIMIT 4 HEX)
    if(NOT header STREQUAL "00060002")
      message(FATAL_ERROR "run_tool: ${cell}.gds begins with ${header}, not a GDS HEADER")
    endif()
    file(STRINGS "${OUT}/${cell}.gds" names REGEX "${cell}")
    if(NOT names)
      message(FATAL_ERROR "run_tool: ${cell}.gds does not hold the name ${cell}")
    endif()
  endforeach()
endif()
# THE SAME FILE FROM A SECOND RUN
if(DEFINED TWICE)
  file(RENAME "${OUT}/${TWICE}" "${OUT}/${TWICE}.first")
  execute_process(COMMAND "${PROGRAM}" ${arguments}
    RESULT_VARIABLE code OUTPUT_VARIABLE output ERROR_VARIABLE output TIMEOUT 120)
  if(NOT "${code}" STREQUAL "${CODE}")
    message(FATAL_ERROR "run_tool: the second run gave exit code ${code}, wanted ${CODE}")
  endif()
  execute_process(COMMAND ${CMAKE_COMMAND} -E compare_files "${OUT}/${TWICE}.first" "${OUT}/${TWICE}" RESULT_VARIABLE differ)
  if(NOT differ EQUAL 0)
    message(FATAL_ERROR "run_tool: the two runs wrote different ${TWICE}")
  endif()
endif()

# A FILE'S CONTENT
if(DEFINED HOLDS)
  file(READ "${OUT}/${HOLDS_FILE}" text)
  require_parts("${text}" "${HOLDS}" "${HOLDS_FILE}")
endif()
message("run_tool: exit code ${code} as wanted")
