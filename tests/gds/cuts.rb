# klayout -b -r tests/gds/cuts.rb -rd files="A.gds B.gds"
# prints every Via1 to Via3 cut of each file, flattened, in um
abort "cuts: files are not given" if $files.to_s.split.empty?

$files.split.each do |gds|
  unless File.file?(gds)
    puts "cuts: #{gds}: missing"
    next
  end
  layout = RBA::Layout.new
  layout.read(gds)
  tops = layout.top_cells
  if tops.size != 1
    puts "cuts: #{gds}: #{tops.size} top cells"
    next
  end
  top = tops[0]

  count = 0
  [["Via1", 19], ["Via2", 29], ["Via3", 49]].each do |name, number|
    index = layout.find_layer(number, 0)
    next if index.nil?
    RBA::Region.new(top.begin_shapes_rec(index)).each do |polygon|
      box = polygon.bbox
      printf("cut %s %s %.3f %.3f %.3f %.3f\n", gds, polygon.is_box? ? name : "#{name}-polygon",
             box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
      count += 1
    end
  end
  puts "cuts: #{gds} #{count}"
end
