# Evtrak restoration rule

# check the -rd values of decks/restoration.tcl
[$netlist, $models, $vdd, $vss, $inputs, $report].each_with_index do |text, position|
  if text.nil? || text.empty?
    raise "restoration deck: #{%w(netlist models vdd vss inputs report)[position]} is not given"
  end
end
MODELS = {}
$models.split.each do |entry|
  name, kind = entry.split(":")
  if !%w(n p d).include?(kind)
    raise "restoration deck: model entry #{entry} is garbled"
  end
  MODELS[name.upcase] = kind
end
VDD = $vdd.upcase
VSS = $vss.upcase

# X calls and M lines of the kit's transistors become MOS4 devices and its diodes diodes;
# an M line of another model fails
class DeckReader < RBA::NetlistSpiceReaderDelegate
  def wants_subcircuit(name)
    MODELS.key?(name.upcase)
  end

  def element(circuit, element, name, model, value, nets, params)
    if element == "X" || element == "M"
      kind = MODELS[model.upcase]
      if kind.nil?
        raise "restoration deck: unknown device model #{model} in #{circuit.name}"
      end
      terminals = kind == "d" ? %w(A C) : %w(D G S B)
      if nets.size != terminals.size
        raise "restoration deck: device #{name} in #{circuit.name} has #{nets.size} terminals, not #{terminals.size}"
      end
      device_class = circuit.netlist.device_class_by_name(model.upcase)
      if device_class.nil?
        device_class = kind == "d" ? RBA::DeviceClassDiode.new : RBA::DeviceClassMOS4Transistor.new
        device_class.name = model.upcase
        circuit.netlist.add(device_class)
      end
      device = circuit.create_device(device_class, element + name)
      terminals.each_with_index { |terminal, index| device.connect_terminal(terminal, nets[index]) }
      return true
    end
    super
  end
end

# subcircuits defined in a file and the files it includes, with their device lines
def scan_netlist(path, found = {})
  if !File.readable?(path)
    raise "restoration deck: netlist #{path} is missing"
  end
  circuit = nil
  File.readlines(path).each do |line|
    words = line.strip.split
    next if words.empty?
    keyword = words[0].downcase
    if keyword == ".include" || keyword == ".inc"
      scan_netlist(File.expand_path(words[1].delete("\"'"), File.dirname(path)), found)
    elsif keyword == ".subckt"
      circuit = words[1].upcase
      found[circuit] ||= 0
    elsif keyword == ".ends"
      circuit = nil
    elsif circuit && (keyword.start_with?("m") || keyword.start_with?("x")) && words.size > 5 &&
          words.any? { |word| MODELS.key?(word.upcase) }
      found[circuit] += 1
    end
  end
  found
end

# read the netlist through the delegate
defined = scan_netlist($netlist)
netlist = RBA::Netlist.new
begin
  netlist.read($netlist, RBA::NetlistSpiceReader.new(DeckReader.new))
rescue => error
  message = error.message[/restoration deck: [^\n]*/] || error.message.lines.first
  raise "restoration deck: the netlist does not read: #{message.sub("restoration deck: ", "")}"
end
netlist.each_circuit do |circuit|
  if !defined.key?(circuit.name)
    raise "restoration deck: #{circuit.name} is called but not defined"
  end
  devices = circuit.each_device.count { |device| MODELS.key?(device.device_class.name) }
  if defined[circuit.name] > 0 && devices == 0
    raise "restoration deck: #{circuit.name} holds #{defined[circuit.name]} device lines but none was read"
  end
end

# data inputs per circuit
inputs = {}
File.readlines($inputs).each do |line|
  words = line.split
  next if words.empty?
  inputs[words[0].upcase] = words[1..-1].map(&:upcase) - [VDD, VSS]
end

# a block is judged flat, through the cell schematics
if $flatten == "yes"
  netlist.flatten
end

# judge one circuit; returns lines of findings and the number of nets judged
def judge(circuit, inputs)
  mos = circuit.each_device.select { |device| %w(n p).include?(MODELS[device.device_class.name]) }
  terminal = lambda { |device, name| (net = device.net_for_terminal(name)) ? net.name.to_s.upcase : "" }
  kind = lambda { |device| MODELS[device.device_class.name] }
  sources = [VDD] + inputs
  ends = sources + [VSS]
  findings = []
  judged = 0
  restored = []

  nets = mos.flat_map { |device| %w(S D G).map { |name| terminal.call(device, name) } }.uniq - ends - [""]
  nets.sort.each do |net|
    pullups = mos.select do |device|
      kind.call(device) == "p" && [terminal.call(device, "S"), terminal.call(device, "D")].sort == [net, VDD].sort
    end
    channels = mos - pullups

    # paths from the net that end at a supply or an input, over all devices and over pMOS alone
    search = lambda do |allowed|
      parent = { net => nil }
      queue = [net]
      reached = []
      until queue.empty?
        current = queue.shift
        allowed.each do |device|
          s = terminal.call(device, "S")
          d = terminal.call(device, "D")
          next unless s == current || d == current
          other = s == current ? d : s
          next if other.empty? || parent.key?(other)
          parent[other] = [current, device]
          if ends.include?(other)
            reached << other
          else
            queue << other
          end
        end
      end
      [reached, parent]
    end
    reached, parent = search.call(channels)
    next if (reached & sources).empty?
    judged += 1
    full, = search.call(channels.select { |device| kind.call(device) == "p" })
    next unless (full & sources).empty?
    restored << net

    # the devices on a path to the nearest source
    target = reached.find { |name| sources.include?(name) }
    path = []
    step = target
    while parent[step]
      step, device = parent[step]
      path.unshift(device.expanded_name)
    end
    where = "#{circuit.name} #{net} (path #{path.join(" ")} to #{target})"

    # the gates that the net reaches must be one inverter, whose output gates every pull-up
    gates = mos.select { |device| terminal.call(device, "G") == net }
    outputs = []
    gates.each do |device|
      supply = kind.call(device) == "n" ? VSS : VDD
      s = terminal.call(device, "S")
      d = terminal.call(device, "D")
      if s != supply && d != supply
        findings << "#{where}: reaches the gate of #{device.expanded_name}, which is not in an inverter"
        next
      end
      outputs << (s == supply ? d : s)
    end
    outputs.uniq!
    outputs.each do |output|
      pair = gates.map { |device| kind.call(device) if [terminal.call(device, "S"), terminal.call(device, "D")].include?(output) }.compact.uniq.sort
      if pair != %w(n p)
        findings << "#{where}: reaches an input of #{output} that is not an inverter"
      end
    end
    if outputs.size > 1
      findings << "#{where}: reaches the inputs of #{outputs.size} gates (#{outputs.join(" ")})"
    elsif outputs.size == 1
      if pullups.empty?
        findings << "#{where}: drives the inverter to #{outputs[0]} but has no pull-up from #{VDD}"
      end
      pullups.each do |device|
        gate = terminal.call(device, "G")
        if gate != outputs[0]
          findings << "#{where}: pull-up #{device.expanded_name} is gated by #{gate}, not by the inverter output #{outputs[0]}"
        end
      end
    end
  end
  [findings, judged, restored]
end

# judge every circuit with devices, the flattened top alone for a block
lines = []
netlist.each_circuit do |circuit|
  next if circuit.each_device.count { |device| MODELS.key?(device.device_class.name) } == 0
  next if $flatten == "yes" && circuit.name != $top.to_s.upcase
  if !inputs.key?(circuit.name)
    raise "restoration deck: no port directions for #{circuit.name}"
  end
  findings, judged, restored = judge(circuit, inputs[circuit.name])
  lines << "circuit #{circuit.name} judged #{judged} restored #{restored.size} findings #{findings.size}"
  restored.each { |net| lines << "needs #{net}" }
  findings.each { |finding| lines << "finding #{finding}" }
end
if lines.empty?
  raise "restoration deck: no circuit with devices in #{$netlist}"
end
File.write($report, lines.join("\n") + "\n")
