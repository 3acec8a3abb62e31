# worst path of each group at each corner
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    foreach path [find_timing_paths -scenes $corner -path_delay $delay -group_path_count 1] {
      set endpoint [get_full_name [get_property $path endpoint]]
      puts "corner_slack $corner $check [get_property $path slack] $endpoint"
    }
  }
}
