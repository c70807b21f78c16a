tolower($1) == ".subckt" && $2 ~ /^sg13g2_/ {
    ports = ""
    declarations = ""
    for (i = 3; i <= NF; i++) {
        if ($i == "VDD" || $i == "VSS")
            continue
        ports = ports (ports == "" ? "" : ", ") $i
        declarations = declarations " inout " $i ";"
    }
    print "(* blackbox *) module " $2 "(" ports ");" declarations " endmodule"
}
