# Evtrak porosity deck

# read the -rd values of decks/porosity.tcl; gds holds the files separated by "|"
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

# draw the cells with their blocked tracks in red and free tracks in green
if $picture && !$picture.empty?
  load File.join(File.dirname(__FILE__), "picture.rb")
  entries = measured.map do |cell, width, tracks|
    marks = tracks.map do |x, state|
      [x - 0.05, -0.3, x + 0.05, height + 0.3, state == "blocked" ? "bad" : "good"]
    end
    [cell, width, marks]
  end
  library_picture($picture, entries, height)
end
