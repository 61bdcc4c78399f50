# Library picture for the QA decks

# save a PNG of cells in rows of at most 40 um; entries are [cell, width, marks] and each
# mark is [x1, y1, x2, y2, "good" or "bad"] in the cell's coordinates
def library_picture(path, entries, height)
  picture = RBA::Layout.new
  picture.dbu = 0.001
  top = picture.create_cell("library")
  layers = { "bad" => picture.layer(1000, 0), "good" => picture.layer(1001, 0) }
  name_layer = picture.layer(1002, 0)

  # place the cells and their marks
  x = 0.0
  y = 0.0
  entries.each do |cell, width, marks|
    if x > 0 && x + width > 40.0
      x = 0.0
      y -= height + 2.5
    end
    copy = picture.create_cell(cell.name)
    copy.copy_tree(cell)
    top.insert(RBA::DCellInstArray.new(copy.cell_index, RBA::DTrans.new(x, y)))
    marks.each do |x1, y1, x2, y2, kind|
      top.shapes(layers.fetch(kind)).insert(RBA::DBox.new(x + x1, y + y1, x + x2, y + y2))
    end
    top.shapes(name_layer).insert(RBA::DText.new(cell.name, RBA::DTrans.new(x, y - 0.8)))
    x += width + 1.0
  end

  # show the boundary, Metal1, Metal2 and the marks
  view = layer_view(picture, [[189, 4, 0xffffff, 1], [8, 0, 0x4060c0, 5], [8, 2, 0x80a0ff, 5], [10, 0, 0xffc000, 0],
                              [10, 2, 0xffc000, 0], [1001, 0, 0x20c040, 0], [1000, 0, 0xff2020, 0], [1002, 0, 0xffffff, 1]])
  view.zoom_fit
  extent = top.dbbox
  scale = 1600.0 / [extent.width, 1.0].max
  view.save_image(path, 1600, (extent.height * scale).round.clamp(200, 4000))
end

# a view of a layout that shows the given layers, each as [layer, datatype, colour, pattern]
def layer_view(layout, styles)
  view = RBA::LayoutView.new
  view.show_layout(layout, false)
  view.clear_layers
  styles.each do |layer, datatype, color, pattern|
    node = RBA::LayerPropertiesNode.new
    node.source = "#{layer}/#{datatype}@1"
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers, node)
  end
  view.max_hier
  view
end
