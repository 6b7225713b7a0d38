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
if $densityRules
	-&gt; do
	    M1_density.ext_without_density(0.35 .. 0.6, 'll')
	end.().output("M1.j/k", "Global Metal1 density [%] = 35.0 .. 60.0")
	-&gt; do
	    Act_density.ext_without_density(0.35 .. 0.55, 'll')
	end.().output("AFil.g/g1", "Global Activ density [%] = 35.00 .. 55.00")
-&gt; do
    Metal2_Nslit.ext_width(0.2.um)
end.().output("M2.a", "Min. Metal2 width = 0.20")
</text>
</klayout-macro>
