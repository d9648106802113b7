nookcell::mim_array mim_array {
    {A B B A}
    {B A A B}
    {B A A B}
    {A B B A}
}
nookcell::write mim_array
