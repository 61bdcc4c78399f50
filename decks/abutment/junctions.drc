# Evtrak junction rules

# The builder (decks/abutment/build.py) draws the keep-out strips of every shared edge on
# layers 1000 (Activ), 1001 (GatPoly) and 1002 (Metal1, rails left out) and the tie boxes
# of every placed cell on layer 1003; the driver passes the GDS (gds) and the report (report).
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

# shapes inside a keep-out strip of a shared edge
((activ - ties) & input(1000, 0)).output("junction_activ", "Activ inside the template keep-out of a shared edge, ties aside")
(poly & input(1001, 0)).output("junction_gatpoly", "GatPoly inside the template keep-out of a shared edge")
(metal1 & input(1002, 0)).output("junction_metal1", "Metal1 inside the template keep-out of a shared side edge, rails aside")
