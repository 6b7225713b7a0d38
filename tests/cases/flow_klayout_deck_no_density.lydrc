<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <category>drc</category>
 <interpreter>dsl</interpreter>
 <text># test deck: two plain rules and two density rules under the switch
if defined? $densityRules
    $densityRules = $densityRules.to_s.downcase == "true"
else
    $densityRules = true
end
-&gt; do
    M1_Nsram.ext_space(0.18.um)
end.().output("M1.b", "Min. Metal1 space or notch = 0.18")
-&gt; do
    Metal2_Nslit.ext_width(0.2.um)
end.().output("M2.a", "Min. Metal2 width = 0.20")
</text>
</klayout-macro>
