# Evtrak porosity deck

# The driver (decks/porosity.tcl) passes the template's numbers and the kit's Metal2 width
# and space (mn_a, mn_b) with -rd, with the GDS files (gds, separated by "|"), the cells
# (cells, empty for every top cell), the report folder (out), the file that lists the
# checked cells (index) and an optional picture (picture, a PNG path).

# read the numbers
value = {}
%w(track tracks site m2_offset mn_a mn_b).each do |name|
  text = eval("$#{name}")
  if text.nil? || text.to_s !~ /\A-?[0-9]+(\.[0-9]+)?\z/
    raise "porosity deck: number #{name} is missing or not a number (#{text.inspect})"
  end
  value[name] = text.to_f
end
[$gds, $out, $index].each_with_index do |text, position|
  if text.nil? || text.empty?
    raise "porosity deck: #{%w(gds out index)[position]} is not given"
  end
end
height = (value["track"] * value["tracks"] * 1000).round / 1000.0

# a wire of the least width on a track keeps the least space to any Metal2 of the cell
reach = value["mn_a"] / 2.0 + value["mn_b"]

# measure one cell: its width, its Metal2 area and the state of each of its tracks
def measure_cell(cell, value, height, reach)
  name = cell.name
  src = layout(cell)
  boundary = src.input(189, 4).data
  if boundary.is_empty?
    raise "porosity deck: cell #{name} has no prBoundary (189/4), so its outline is unknown"
  end
  dbu = cell.layout.dbu
  width = boundary.bbox.right * dbu

  outline = polygon_layer
  outline.insert(box(0, 0, width, height))
  metal2 = (src.input(10, 0) + src.input(10, 2)) & outline
  area = metal2.data.merged.area * dbu * dbu

  # tracks whose x lies in the cell, x = m2_offset + j * site
  tracks = []
  x = value["m2_offset"]
  x += value["site"] while x < -1e-6
  while x < width - 1e-6
    strip = polygon_layer
    strip.insert(box(x - reach, 0, x + reach, height))
    tracks << [x, (metal2 & strip).data.is_empty? ? "free" : "blocked"]
    x += value["site"]
  end
  [width, area, tracks]
end

# measure every cell of every file
measured = []
$gds.split("|").each do |path|
  if !File.readable?(path)
    raise "porosity deck: GDS file #{path} is missing"
  end
  library = RBA::Layout.new
  library.read(path)
  names = ($cells || "").split
  names = library.top_cells.map(&:name).sort if names.empty?
  names.each do |name|
    if !library.has_cell?(name)
      raise "porosity deck: #{path} holds no cell #{name}"
    end
    width, area, tracks = measure_cell(library.cell(name), value, height, reach)
    lines = ["# porosity deck on #{name} (#{path})"]
    lines << format("width %.3f", width)
    lines << format("height %.3f", height)
    lines << format("metal2_area %.6f", area)
    tracks.each { |x, state| lines << format("track %.3f %s", x, state) }
    File.write(File.join($out, "#{name}.txt"), lines.join("\n") + "\n")
    measured << [library.cell(name), width, tracks]
  end
end
File.write($index, measured.map { |cell, width, tracks| cell.name }.join("\n") + "\n")

# draw the cells side by side with their blocked tracks in red and free tracks in green
if $picture && !$picture.empty?
  picture = RBA::Layout.new
  picture.dbu = 0.001
  top = picture.create_cell("porosity")
  blocked_layer = picture.layer(1000, 0)
  free_layer = picture.layer(1001, 0)
  name_layer = picture.layer(1002, 0)
  # rows of at most 40 um, from the top down
  x = 0.0
  y = 0.0
  gap = 1.0
  measured.each do |cell, width, tracks|
    if x > 0 && x + width > 40.0
      x = 0.0
      y -= height + 2.5
    end
    copy = picture.create_cell(cell.name)
    copy.copy_tree(cell)
    top.insert(RBA::DCellInstArray.new(copy.cell_index, RBA::DTrans.new(x, y)))
    tracks.each do |track, state|
      layer = state == "blocked" ? blocked_layer : free_layer
      top.shapes(layer).insert(RBA::DBox.new(x + track - 0.05, y - 0.3, x + track + 0.05, y + height + 0.3))
    end
    top.shapes(name_layer).insert(RBA::DText.new(cell.name, RBA::DTrans.new(x, y - 0.8)))
    x += width + gap
  end

  view = RBA::LayoutView.new
  view.show_layout(picture, false)
  view.clear_layers
  [[189, 4, 0xffffff, 1], [8, 0, 0x4060c0, 5], [10, 0, 0xffc000, 0], [10, 2, 0xffc000, 0],
   [1001, 0, 0x20c040, 0], [1000, 0, 0xff2020, 0], [1002, 0, 0xffffff, 1]].each do |layer, datatype, color, pattern|
    node = RBA::LayerPropertiesNode.new
    node.source = "#{layer}/#{datatype}@1"
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers, node)
  end
  view.max_hier
  view.zoom_fit
  extent = top.dbbox
  scale = 1600.0 / [extent.width, 1.0].max
  view.save_image($picture, 1600, (extent.height * scale).round.clamp(200, 4000))
end
