# Draw both cases of every template deck limit pair

source [file join $::env(EVT_ROOT) cells common.tcl]
source [file join $::env(EVT_ROOT) tests cases template_pairs.tcl]
namespace import cell::rect

foreach {rule case sites inside past numbers body} $template_pairs {
    foreach side {inside past} {
        set v [set $side]

        # draw with the template numbers at the value, then put them back
        set saved {}
        foreach name $numbers {
            lappend saved $name [set template::$name]
            set template::$name $v
        }
        cell::generate ${rule}_${case}_$side $sites $body
        foreach {name value} $saved {
            set template::$name $value
        }
    }
}
exit 0
