NAMES = {
  "1/0" => "Activ", "5/0" => "GatPoly", "6/0" => "Cont", "7/0" => "nSD", "14/0" => "pSD", "31/0" => "NWell",
  "8/0" => "Metal1", "8/2" => "Metal1 pin", "8/25" => "Metal1 text", "19/0" => "Via1",
  "10/0" => "Metal2", "10/2" => "Metal2 pin", "10/25" => "Metal2 text", "29/0" => "Via2",
  "30/0" => "Metal3", "30/2" => "Metal3 pin", "30/25" => "Metal3 text", "49/0" => "Via3",
  "50/0" => "Metal4", "50/2" => "Metal4 pin", "50/25" => "Metal4 text", "189/4" => "prBoundary"
}

class Refused < StandardError
end
