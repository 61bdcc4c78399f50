# Evtrak junction rules

# check the -rd values of decks/abutment.tcl
[$gds, $report].each_with_index do |text, position|
  if text.nil? || text.empty?
    raise "junction rules: #{%w(gds report)[position]} is not given"
  end
end
if !File.readable?($gds)
  raise "junction rules: GDS file #{$gds} is missing"
end

source($gds, "abutment")
report("Evtrak junction rules", $report)

activ = input(1, 0)
poly = input(5, 0)
metal1 = input(8, 0)
ties = input(1003, 0)

# shapes inside a keep-out strip of a shared edge; the builder draws the strips on layers
# 1000 (Activ), 1001 (GatPoly) and 1002 (Metal1, rails left out) and the tie boxes on 1003
((activ - ties) & input(1000, 0)).output("junction_activ", "Activ inside the template keep-out of a shared edge, ties aside")
(poly & input(1001, 0)).output("junction_gatpoly", "GatPoly inside the template keep-out of a shared edge")
(metal1 & input(1002, 0)).output("junction_metal1", "Metal1 inside the template keep-out of a shared side edge, rails aside")
