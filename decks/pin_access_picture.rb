# Pin-access picture

load File.join(File.dirname(__FILE__), "picture.rb")

# check the -rd values of decks/pin_access.tcl

[$gds, $marks, $height, $picture].each_with_index do |text, position|
  if text.nil? || text.empty?
    raise "pin access picture: #{%w(gds marks height picture)[position]} is not given"
  end
end

# marks by cell, in file order
marks = {}
File.readlines($marks).each do |line|
  words = line.split
  if words.size != 6 || words[1..4].any? { |word| word !~ /\A-?[0-9.]+\z/ } || !%w(good bad).include?(words[5])
    raise "pin access picture: unread line in #{$marks}: #{line.strip}"
  end
  (marks[words[0]] ||= []) << words[1..4].map(&:to_f) + [words[5]]
end

# the cells, from their GDS files
entries = []
$gds.split("|").each do |path|
  library = RBA::Layout.new
  library.read(path)
  library.top_cells.each do |cell|
    next unless marks.key?(cell.name)
    boundary = RBA::Region.new(cell.begin_shapes_rec(library.layer(189, 4)))
    entries << [cell, boundary.bbox.right * library.dbu, marks[cell.name]]
  end
end
library_picture($picture, entries, $height.to_f)
