# Evtrak restoration rule

# check the -rd values of decks/restoration.tcl
[$netlist, $models, $vdd, $vss, $inputs, $report, $given].each_with_index do |text, position|
  if text.nil? || text.empty?
    raise "restoration deck: #{%w(netlist models vdd vss inputs report given)[position]} is not given"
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

# judge one circuit; returns lines of findings, the number of nets judged and the nets
# that need restoring
def judge(circuit, inputs)
  mos = circuit.each_device.select { |device| %w(n p).include?(MODELS[device.device_class.name]) }
  terminal = lambda { |device, name| (net = device.net_for_terminal(name)) ? net.name.to_s.upcase : "" }
  kind = lambda { |device| MODELS[device.device_class.name] }
  gate = lambda { |device| terminal.call(device, "G") }
  ends_of = lambda { |device| [terminal.call(device, "S"), terminal.call(device, "D")] }
  other_end = lambda { |device, net| (pair = ends_of.call(device))[0] == net ? pair[1] : pair[0] }
  on = lambda { |device, net| ends_of.call(device).include?(net) }
  ports = circuit.each_pin.map { |pin| (net = circuit.net_for_pin(pin)) ? net.name.to_s.upcase : "" } - [""]

  # every terminal on each net, bulk aside, as [device id, terminal, model kind]; device
  # objects are compared by id, because each iteration hands out new ones
  touches = Hash.new { |hash, key| hash[key] = [] }
  circuit.each_device do |device|
    device.device_class.terminal_definitions.each do |definition|
      next if definition.name == "B"
      net = device.net_for_terminal(definition.id)
      touches[net.name.to_s.upcase] << [device.id, definition.name, MODELS[device.device_class.name]] if net
    end
  end
  by_id = mos.map { |device| [device.id, device] }.to_h

  # an inner net of one device type: only channels of that type, no gate, no port, no supply
  fixed = [VDD, VSS] + inputs
  inner = lambda do |net, type|
    !fixed.include?(net) && !ports.include?(net) &&
      touches[net].all? { |id, name, model| %w(S D).include?(name) && model == type }
  end

  # devices of one type from a net to a supply through inner nets; nil when the supply is not reached
  network = lambda do |net, type, supply|
    devices = []
    seen = { net => true }
    queue = [net]
    reached = false
    until queue.empty?
      current = queue.shift
      mos.each do |device|
        next unless kind.call(device) == type && on.call(device, current)
        other = other_end.call(device, current)
        if other == supply
          reached = true
        elsif !inner.call(other, type)
          next
        elsif !seen[other]
          seen[other] = true
          queue << other
        end
        devices << device
      end
    end
    reached ? devices.uniq(&:id) : nil
  end

  # nets driven by a static CMOS stage: every gate of the pMOS network also gates the nMOS network
  nets = mos.flat_map { |device| %w(S D G).map { |name| terminal.call(device, name) } }.uniq - [VDD, VSS, ""]
  driven = nets.select do |net|
    next false if inputs.include?(net)
    up = network.call(net, "p", VDD)
    down = network.call(net, "n", VSS)
    up && down && (up.map(&gate).uniq - down.map(&gate)).empty?
  end
  sources = [VDD] + inputs + driven
  ends = sources + [VSS]

  # pull-ups of a net: chains of pMOS in series from VDD whose inner nets touch nothing but the chain
  pullups_of = lambda do |net|
    chains = []
    mos.each do |device|
      next unless kind.call(device) == "p" && on.call(device, net)
      chain = [device]
      current = other_end.call(device, net)
      while current != VDD
        terminals = touches[current]
        following = terminals.map(&:first).uniq - chain.map(&:id)
        break unless inner.call(current, "p") && terminals.size == 2 && following.size == 1
        chain << by_id[following[0]]
        current = other_end.call(chain[-1], current)
      end
      chains << chain if current == VDD
    end
    chains
  end

  # inner nets of pull-up chains belong to their chain and are not judged apart
  chains = {}
  (nets - sources).each { |net| chains[net] = pullups_of.call(net) }
  links = chains.values.flatten(1).flat_map { |chain| chain.each_cons(2).map { |a, b| (ends_of.call(a) & ends_of.call(b))[0] } }

  findings = []
  judged = 0
  restored = []
  (nets - sources - links).sort.each do |net|
    pullups = chains[net]
    pullup_ids = pullups.flatten.map(&:id)
    channels = mos.reject { |device| pullup_ids.include?(device.id) }

    # paths from the net that end at VSS or a source, over all devices and over pMOS alone
    search = lambda do |allowed|
      parent = { net => nil }
      queue = [net]
      reached = []
      until queue.empty?
        current = queue.shift
        allowed.each do |device|
          next unless on.call(device, current)
          other = other_end.call(device, current)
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

    # a net that needs restoring leaves the circuit unrestored through a port
    if ports.include?(net)
      findings << "#{where}: needs restoring and is a port of #{circuit.name}"
    end

    # the gates that the net reaches must be one inverter
    gates = mos.select { |device| gate.call(device) == net }
    outputs = []
    gates.each do |device|
      supply = kind.call(device) == "n" ? VSS : VDD
      s, d = ends_of.call(device)
      if s != supply && d != supply
        findings << "#{where}: reaches the gate of #{device.expanded_name}, which is not in an inverter"
        next
      end
      outputs << (s == supply ? d : s)
    end
    outputs.uniq!
    outputs.each do |output|
      pair = gates.map { |device| kind.call(device) if on.call(device, output) }.compact.uniq.sort
      if pair != %w(n p)
        findings << "#{where}: reaches an input of #{output} that is not an inverter"
      end
    end
    if outputs.size > 1
      findings << "#{where}: reaches the inputs of #{outputs.size} gates (#{outputs.join(" ")})"
      next
    end

    # every pull-up is gated by the inverter output or held on by VSS, and by the output at least once
    output = outputs[0]
    if output && pullups.empty?
      findings << "#{where}: drives the inverter to #{output} but has no pull-up from #{VDD}"
    end
    pullups.each do |chain|
      names = chain.map(&:expanded_name).join(" ")
      chain_gates = chain.map(&gate).uniq
      if output.nil?
        findings << "#{where}: pull-up #{names} is gated by #{chain_gates.join(" ")}, and the net reaches no inverter"
      elsif !(chain_gates - [output, VSS]).empty?
        findings << "#{where}: pull-up #{names} is gated by #{(chain_gates - [output, VSS]).join(" ")}, not by the inverter output #{output}"
      elsif !chain_gates.include?(output)
        findings << "#{where}: pull-up #{names} is gated by #{VSS}, not by the inverter output #{output}"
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
  raise "restoration deck: no circuit with devices in #{$given}"
end
File.write($report, lines.join("\n") + "\n")
