# Stop with exit 1 when a variable of the environment or a file is missing
proc require_env {script names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts stderr "$script: $name is not set"
            exit 1
        }
    }
}

proc require_gds {script path} {
    if {![file exists $path]} {
        puts stderr "$script: no GDS $path"
        exit 1
    }
}
