<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <interpreter>dsl</interpreter>
 <text>
report("small deck", $report_file)
deep
  threads(8)
verbose(true)
m1 = input(19, 0)
m1.width(0.018.um).output("M1.W.1", "M1 width below 18 nm")
 </text>
</klayout-macro>
