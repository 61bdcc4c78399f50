# Abutment junction picture

load File.join(File.dirname(__FILE__), "..", "picture.rb")

# check the -rd values of decks/abutment.tcl

[$gds, $box, $marks, $picture].each_with_index do |text, position|
  if text.nil? || text.empty?
    raise "abutment picture: #{%w(gds box marks picture)[position]} is not given"
  end
end

layout = RBA::Layout.new
layout.read($gds)
top = layout.cell("abutment")
marker = layout.layer(1010, 0)
$marks.split(";").each do |text|
  x1, y1, x2, y2 = text.split.map(&:to_f)
  top.shapes(marker).insert(RBA::DBox.new(x1, y1, x2, y2).enlarged(0.03, 0.03))
end

# show the cells' Activ, GatPoly, Metal1, NWell and boundary with the markers over them
view = layer_view(layout, [[31, 0, 0x40a040, 9], [1, 0, 0x00c000, 5], [5, 0, 0xd00000, 5], [8, 0, 0x4060ff, 9],
                           [189, 4, 0xffffff, 1], [1010, 0, 0xffff00, 0]])
x1, y1, x2, y2 = $box.split.map(&:to_f)
view.zoom_box(RBA::DBox.new(x1, y1, x2, y2))
view.save_image($picture, 1200, ((y2 - y1) / (x2 - x1) * 1200).round.clamp(200, 2400))
