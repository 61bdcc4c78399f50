# Evtrak template conformance deck

# read the -rd values of decks/template.tcl; gds holds the files separated by "|"
NUMBERS = %w(
  track tracks site rail_width pin_width
  nwell_bottom nwell_top nwell_overhang psd_bottom psd_top psd_overhang
  nfet_bottom nfet_top pfet_bottom pfet_top nplus_bottom nplus_top pplus_bottom pplus_top
  active_keepout poly_keepout poly_keepout_vdd metal1_keepout
  gate_cont_bottom gate_cont_top
  ntie_bottom ntie_top ntie_inset ptie_bottom ptie_psd_top ptie_inset cnt_e
)
value = {}
NUMBERS.each do |name|
  text = eval("$#{name}")
  if text.nil? || text.to_s !~ /\A-?[0-9]+(\.[0-9]+)?\z/
    raise "template deck: number #{name} is missing or not a number (#{text.inspect})"
  end
  value[name] = text.to_f
end
pin_tracks = ($pin_tracks || "").split
if pin_tracks.empty? || pin_tracks.any? { |k| k !~ /\A[0-9]+\z/ }
  raise "template deck: pin_tracks is missing or garbled (#{$pin_tracks.inspect})"
end
pin_tracks = pin_tracks.map(&:to_i)
[$gds, $out, $index, $rdb].each_with_index do |text, position|
  if text.nil? || text.empty?
    raise "template deck: #{%w(gds out index rdb)[position]} is not given"
  end
end
height = (value["track"] * value["tracks"] * 1000).round / 1000.0

# rule groups, in report order
RULES = [
  ["boundary",        "prBoundary one rectangle at 0,0, whole sites wide, #{height} high"],
  ["rails",           "VSS and VDD Metal1 rails #{value["rail_width"]} wide on the bottom and top edges, full width, labelled, nothing beyond"],
  ["nwell_band",      "NWell exactly y #{value["nwell_bottom"]} to #{value["nwell_top"]}, #{value["nwell_overhang"]} past each side"],
  ["psd_band",        "pSD exactly y #{value["psd_bottom"]} to #{value["psd_top"]}, #{value["psd_overhang"]} past each side; other pSD below #{value["ptie_psd_top"]}"],
  ["nfet_band",       "NFET gates within y #{value["nfet_bottom"]} to #{value["nfet_top"]}"],
  ["pfet_band",       "PFET gates within y #{value["pfet_bottom"]} to #{value["pfet_top"]}"],
  ["diffusion",       "N+ Activ within y #{value["nplus_bottom"]} to #{value["nplus_top"]} and P+ Activ within y #{value["pplus_bottom"]} to #{value["pplus_top"]}, ties inside their tie boxes"],
  ["active_keepout",  "Activ #{value["active_keepout"]} from every edge, ties aside"],
  ["poly_keepout",    "GatPoly #{value["poly_keepout"]} from the left, right and VSS edges, #{value["poly_keepout_vdd"]} from the VDD edge"],
  ["metal1_keepout",  "Metal1 #{value["metal1_keepout"]} from the left and right edges, rails aside"],
  ["gate_contacts",   "Cont on GatPoly within y #{value["gate_cont_bottom"]} to #{value["gate_cont_top"]}, or #{value["cnt_e"]} from Activ"],
  ["pins",            "signal pins Metal1 rectangles #{value["pin_width"]} high centred on tracks #{pin_tracks.join(" ")}, on Metal1, labelled"],
]

rdb = RBA::ReportDatabase.new("Evtrak template conformance")
categories = {}
RULES.each do |name, text|
  categories[name] = rdb.create_category(name)
  categories[name].description = text
end
checked = []

# check one cell of a layout
def check_cell(cell, value, pin_tracks, height)
  name = cell.name
  src = layout(cell)
  big = 10.0
  boundary_layer = src.input(189, 4)
  boundary = boundary_layer.data
  if boundary.is_empty?
    raise "template deck: cell #{name} has no prBoundary (189/4), so its outline is unknown"
  end
  dbu = cell.layout.dbu
  outline = boundary.bbox
  width = outline.right * dbu
  site = value["site"]
  h = value["rail_width"] / 2.0

  # make a layer of boxes
  boxes = lambda do |list|
    layer = polygon_layer
    list.each { |b| layer.insert(box(*b)) }
    layer
  end

  activ   = src.input(1, 0)
  poly    = src.input(5, 0)
  cont    = src.input(6, 0)
  metal1  = src.input(8, 0)
  pins    = src.input(8, 2)
  labels  = src.labels(8, 25)
  nwell   = src.input(31, 0)
  psd     = src.input(14, 0)

  markers = {}

  # boundary: one rectangle at the origin, whole sites, template height
  sites = (outline.width * dbu / site).round
  expected = boxes.call([[0, 0, [sites, 1].max * site, height]])
  markers["boundary"] = boundary.count == 1 ? (boundary_layer ^ expected) : boundary_layer

  # rails: covered by Metal1, pin shapes exact, labelled, no Metal1 beyond them
  vss = boxes.call([[0, -h, width, h]])
  vdd = boxes.call([[0, height - h, width, height + h]])
  rails = vss + vdd
  markers["rails"] = (rails - metal1) +
                     (metal1 - boxes.call([[0, -h, width, height + h]])) +
                     (pins.interacting(rails) ^ rails) +
                     vss.not_interacting(labels) + vdd.not_interacting(labels)

  # NWell and pSD bands, exact
  o = value["nwell_overhang"]
  markers["nwell_band"] = nwell ^ boxes.call([[-o, value["nwell_bottom"], width + o, value["nwell_top"]]])
  o = value["psd_overhang"]
  band = boxes.call([[-o, value["psd_bottom"], width + o, value["psd_top"]]])
  markers["psd_band"] = (psd.interacting(band) ^ band) +
                        (psd.not_interacting(band) - boxes.call([[-big, -big, width + big, value["ptie_psd_top"]]]))

  # gate bands
  nplus = activ - psd
  pplus = activ & psd
  markers["nfet_band"] = (poly & nplus) - boxes.call([[0, value["nfet_bottom"], width, value["nfet_top"]]])
  markers["pfet_band"] = (poly & pplus) - boxes.call([[0, value["pfet_bottom"], width, value["pfet_top"]]])

  # other diffusion and ties
  ntie = [value["ntie_inset"], value["ntie_bottom"], width - value["ntie_inset"], value["ntie_top"]]
  ptie = [value["ptie_inset"], value["ptie_bottom"], width - value["ptie_inset"], value["ptie_psd_top"]]
  markers["diffusion"] = (nplus - boxes.call([[0, value["nplus_bottom"], width, value["nplus_top"]], ntie])) +
                         (pplus - boxes.call([[0, value["pplus_bottom"], width, value["pplus_top"]], ptie]))

  # edge keep-outs
  k = value["active_keepout"]
  markers["active_keepout"] = (activ - boxes.call([ntie, ptie])) - boxes.call([[k, k, width - k, height - k]])
  k = value["poly_keepout"]
  markers["poly_keepout"] = poly - boxes.call([[k, k, width - k, height - value["poly_keepout_vdd"]]])
  k = value["metal1_keepout"]
  markers["metal1_keepout"] = (metal1 - rails) - boxes.call([[k, -big, width - k, height + big]])

  # gate contacts outside their band must keep Cnt.e from Activ
  gate_contacts = (cont & poly) - activ
  outside = gate_contacts.not_inside(boxes.call([[0, value["gate_cont_bottom"], width, value["gate_cont_top"]]]))
  markers["gate_contacts"] = outside.interacting(outside.separation(activ, value["cnt_e"]).first_edges)

  # signal pins on their tracks
  signal = pins.not_interacting(rails)
  p = value["pin_width"] / 2.0
  tracks = boxes.call(pin_tracks.map { |t| [0, t * value["track"] - p, width, t * value["track"] + p] })
  markers["pins"] = signal.non_rectangles + signal.without_bbox_height(value["pin_width"]) +
                    signal.not_inside(tracks) + (signal - metal1) + signal.not_interacting(labels)

  [markers, dbu]
end

# check every cell of every file
$gds.split("|").each do |path|
  if !File.readable?(path)
    raise "template deck: GDS file #{path} is missing"
  end
  library = RBA::Layout.new
  library.read(path)
  names = ($cells || "").split
  if names.empty?
    names = library.top_cells.map(&:name).sort
  end
  names.each do |name|
    if !library.has_cell?(name)
      raise "template deck: #{path} holds no cell #{name}"
    end
    markers, dbu = check_cell(library.cell(name), value, pin_tracks, height)
    rdb_cell = rdb.create_cell(name)
    lines = ["# template deck on #{name} (#{path})"]
    total = 0
    RULES.each do |rule, text|
      region = markers[rule].data
      region = region.merged if region.is_a?(RBA::Region)
      count = region.count
      total += count
      lines << "#{rule} #{count}"
      region.each do |shape|
        b = shape.bbox
        lines << format("  at %.3f %.3f %.3f %.3f", b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
        item = rdb.create_item(rdb_cell.rdb_id, categories[rule].rdb_id)
        item.add_value(RBA::DPolygon.new(shape.to_dtype(dbu)))
        item.add_value("#{rule} in #{name}: #{text}")
      end
    end
    lines << "total #{total}"
    File.write(File.join($out, "#{name}.txt"), lines.join("\n") + "\n")
    checked << name
  end
end

rdb.save($rdb)
File.write($index, checked.join("\n") + "\n")
